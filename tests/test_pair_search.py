import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HEADROOM = ROOT / "benches" / "headroom.sp"
NGSPICE = shutil.which("ngspice") or "ngspice"

# a stand-in for the kit's pfet, named as the kit's wrapper and inner device are, so the
# search reaches m.xdut.xpair.xN.msky130_fd_pr__pfet_01v8_lvt exactly as in the amplifier
DEVICE = """.model fake pmos level=54 version=4.5
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b fake w=14u l=2u
.ends
"""


def search_block():
    """The pair search of the headroom bench, from its comment to the end of its margin."""
    lines = HEADROOM.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("* the pair's fingers"))
    echo = next(index for index, line in enumerate(lines) if 'echo "margin_pair_mv' in line)
    stop = next(index for index in range(echo, len(lines)) if lines[index].strip() == "end")
    return "\n".join(lines[start:stop + 1])


def deck(devices, well=1.2):
    """devices: (kind, drain volts) in extraction order; kind is pair, swapped, cascode or dummy."""
    cell, sources = [], []
    for index, (kind, drain) in enumerate(devices):
        node = f"n{index}"
        sources.append(f"v{node} {node} 0 {drain}")
        if kind == "pair":
            cell.append(f"X{index} {node} VGP S WELL sky130_fd_pr__pfet_01v8_lvt")
        elif kind == "swapped":
            cell.append(f"X{index} S VGP {node} WELL sky130_fd_pr__pfet_01v8_lvt")
        elif kind == "cascode":
            cell.append(f"X{index} {node} VFOLD MID WELL sky130_fd_pr__pfet_01v8_lvt")
        else:
            cell.append(f"X{index} S S S WELL sky130_fd_pr__pfet_01v8_lvt")
    probes = "\n".join(
        f"print @m.xdut.xpair.x{index}.msky130_fd_pr__pfet_01v8_lvt[vds] "
        f"@m.xdut.xpair.x{index}.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
        for index in range(len(devices)))
    return f"""pair search test
{DEVICE}
.subckt inpair VGP VGN S DP DN WELL VFOLD VSS
vmid MID 0 0.75
{chr(10).join(sources)}
{chr(10).join(cell)}
.ends
.subckt amplifier
vs s 0 1.2
vgp vgp 0 0.7
vgn vgn 0 0.7
vwell well 0 {well}
vfold vfold 0 0.3
xpair vgp vgn s dp dn well vfold 0 inpair
.ends
xdut amplifier

.control
set num_threads=1
op
{search_block()}
{probes}
.endc
.end
"""


def run(tmp_path, devices, well=1.2):
    path = tmp_path / "search.sp"
    path.write_text(deck(devices, well))
    result = subprocess.run([NGSPICE, "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    text = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    margins = {}
    for index in range(len(devices)):
        prefix = rf"@m\.xdut\.xpair\.x{index}\.msky130_fd_pr__pfet_01v8_lvt"
        vds = re.search(prefix + r"\[vds\] = (\S+)", text)
        vdsat = re.search(prefix + r"\[vdsat\] = (\S+)", text)
        if vds and vdsat:
            margins[index] = abs(float(vds.group(1))) - abs(float(vdsat.group(1)))
    return result.returncode, figures, margins, text


# fourteen devices as Magic orders them: eight fingers, four cascodes, two dummies
LOWEST_FIRST = [("pair", 0.9), ("cascode", 0.7), ("pair", 0.5), ("pair", 0.5), ("dummy", 0), ("pair", 0.45),
                ("pair", 0.5), ("cascode", 0.7), ("pair", 0.5), ("pair", 0.5), ("cascode", 0.7),
                ("dummy", 0), ("pair", 0.5), ("cascode", 0.7)]
LOWEST_LAST = [("pair", 0.45), ("cascode", 0.7), ("pair", 0.5), ("pair", 0.5), ("dummy", 0), ("pair", 0.5),
               ("pair", 0.5), ("cascode", 0.7), ("pair", 0.5), ("pair", 0.5), ("cascode", 0.7),
               ("dummy", 0), ("pair", 0.9), ("cascode", 0.7)]


@pytest.mark.parametrize("devices", [LOWEST_FIRST, LOWEST_LAST], ids=["drain high first", "drain high last"])
def test_smallest_margin_of_the_eight_fingers(tmp_path, devices):
    code, figures, margins, text = run(tmp_path, devices)
    assert code == 0, text
    fingers = [index for index, (kind, _) in enumerate(devices) if kind == "pair"]
    expected = min(margins[index] for index in fingers)
    assert figures["pair_fingers"] == 8
    assert figures["margin_pair_mv"] == pytest.approx(1e3 * expected, abs=1e-3)
    # the cascodes, whose drains sit higher, have less margin and must be left out
    assert min(margins.values()) < expected - 0.05


def test_forward_biased_well(tmp_path):
    code, figures, margins, text = run(tmp_path, LOWEST_FIRST, well=0.9)
    assert code == 0, text
    assert figures["pair_fingers"] == 8
    fingers = [index for index, (kind, _) in enumerate(LOWEST_FIRST) if kind == "pair"]
    assert figures["margin_pair_mv"] == pytest.approx(1e3 * min(margins[index] for index in fingers), abs=1e-3)


def test_a_finger_with_source_and_drain_exchanged_prints_no_margin(tmp_path):
    devices = list(LOWEST_FIRST)
    devices[5] = ("swapped", 0.45)
    code, figures, _, text = run(tmp_path, devices)
    assert figures["pair_fingers"] == 7
    assert "margin_pair_mv" not in figures


def test_a_missing_device_is_an_error(tmp_path):
    code, figures, _, text = run(tmp_path, LOWEST_FIRST[:13])
    assert "margin_pair_mv" not in figures or re.search(r"error", text, re.I), text
    assert re.search(r"error|no such", text, re.I), text
