#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import ccia_model as model  # noqa: E402

CHOP_HZ = 20e3
DEAD_TIME = 200e-9
SOURCE_OHM = 1e3
STEP_SPAN = 10e-3
SWEEP_V = 0.6
SWEEP_MARGIN_V = 0.05
SAMPLES = range(1, 11)
BALANCE_V = 0.05
LOW_PHASE_DEG = 5.0

# the loop's decks: a triangle of 2.5 mV peak to peak, inside the transimpedance's linear range,
# VI read at the same clock phase, and a start 3 mV off zero correction for the decay
LOOP_SLOPE = 100.0
LOOP_READ = (0.1e-3, 0.3e-3)
DECAY_START_V = 3e-3
DECAY_STOP = 1.5e-3
DECAY_SPAN = (0.1e-3, 1.5e-3)
DECAY_LINEAR_V = 3e-3
DECAY_POINTS = 8

# the chopped.inc clocks: an active phase ends 24.78 us into every half period
PHASE_END = 24.78e-6
LATE = 0.08e-6
RIPPLE_SPAN = (0.05e-3, 0.3e-3)

# ngspice prints these and carries on, so they are looked for in its output
TROUBLE = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|singular matrix|no convergence",
                     re.IGNORECASE | re.MULTILINE)
RESULT = re.compile(r"^result\s+(\S+)\s*(.*?)\s*$", re.MULTILINE)


class Failed(Exception):
    pass


# runs and their results

def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise Failed(f"{name} is not set")
    return value


def results(text, names, deck):
    found = {}
    for name, value in RESULT.findall(text):
        if name in found:
            raise Failed(f"{deck}: {name} printed twice")
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise Failed(f"{deck}: no result for {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise Failed(f"{deck}: {name} reads '{found[name]}', not a number")
        if not math.isfinite(values[name]):
            raise Failed(f"{deck}: {name} is {values[name]}")
    return values


def simulate(run_dir, deck, text, names):
    path = Path(run_dir) / f"{deck}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (Path(run_dir) / f"{deck}.log").write_text(output)
    if done.returncode != 0:
        raise Failed(f"{deck}: ngspice exited with {done.returncode}")
    trouble = TROUBLE.search(output)
    if trouble:
        line = output[trouble.start():].splitlines()[0].strip()
        raise Failed(f"{deck}: ngspice reported '{line}'")
    return results(output, names, deck)


def read_columns(path, deck):
    try:
        if Path(path).stat().st_size == 0:
            raise Failed(f"{deck}: {Path(path).name} is empty")
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failed(f"{deck}: cannot read {Path(path).name} ({error})")
    if table.shape[0] < 2 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise Failed(f"{deck}: {Path(path).name} is short or not finite")
    return table


# decks

def includes(env, seed=None):
    lines = []
    if seed is not None:
        # ngspice keeps the first seed option it meets, so this one goes ahead of the header
        lines.append(f".option seed={seed}")
    lines += [f".include {env['header']}", f".include {env['netlist']}"]
    return "\n".join(lines) + "\n"


def parameters(values):
    return "".join(f".param {name}={value:.10g}\n" for name, value in values.items())


OTA_SOURCES = """
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 10k
vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}
rsp sigp inp 1k
rsn sign inn 1k
vfbb fbbs 0 {fbb*vdd}
rfbb fbbs fbb 1k
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
xdut vdd 0 inp inn vcm out phi1 phi2 fbb ccia
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* settle idle, as in settle_idle.inc
.nodeset v(xdut.xsettle.t)={vdd} v(xdut.xsettle.y)=0
rfixtimer xdut.xsettle.t vdd 1k
lfixrrl xdut.xrrl.vi xdut.xrrl.vr 1e12

* unity loops with double injection: phase 1 closes on VGN, phase 2 on VGP
* the open loop is 1e30 ohm, since 1e15 against the 30 Gohm pseudo-resistor still closes
* a positive loop of gain 60 at the bottom of the sweep
rloopn xdut.vgn lpn 1
vinjn lpn out dc 0 ac 1
iinjn 0 lpn dc 0 ac 0
rloopp xdut.vgp lpp 1e30
vinjp lpp out dc 0 ac 0
iinjp 0 lpp dc 0 ac 0
"""

OTA_NODES = {
    "v_vcm": "vcm", "v_gate": "xdut.vgp", "v_s": "xdut.s", "v_xp": "xdut.xp", "v_xn": "xdut.xn",
    "v_well": "xdut.well", "v_o1": "xdut.o1", "v_vbp": "xdut.vbp", "v_vbn": "xdut.vbn",
    "v_vbnc": "xdut.vbnc", "v_vbpc": "xdut.vbpc", "v_vfold": "xdut.vfold", "v_vr": "xdut.xrrl.vr",
}

# the sweep starts far below the dominant pole and has a point on the chopping frequency
LOOP_GAIN = """ac dec 10 2e-5 2e6
let tv = -v(out)/v({point})
alter {voltage} acmag = 0
alter {current} acmag = 1
ac dec 10 2e-5 2e6
let ti = -i({voltage})/(1 - i({voltage}))
let t = ({first}.tv*ti - 1)/({first}.tv + ti + 2)
let tmag = mag(t)
let a0_{phase} = tmag[0]
let phase0_{phase} = 180/pi*cph(t[0])
meas ac tchop_{phase} find tmag at={fchop:g}
alter {current} acmag = 0
"""


def ota_deck(env, seed=None, loop=None):
    # a seed draws one of the nominal run's own samples, while a sample run's header carries its mismatch
    nominal = seed is None and not mismatched(env)
    loop = nominal if loop is None else loop
    lines = ["CCIA model: OTA in unity feedback, choppers static in either phase", includes(env, seed)]
    if seed is not None:
        lines.append(".param mc_mm_switch=1\n")
    lines += [f".include {env['top']}", OTA_SOURCES, ".control", "set num_threads=1"]

    lines += ["op", "let vddv = v(vdd)", "let vos_1 = v(out) - v(xdut.vgp)", "let balance_1 = v(out) - v(vcm)"]
    if nominal:
        lines += [f"let {name} = v({node})" for name, node in OTA_NODES.items()]
    if loop:
        lines.append(LOOP_GAIN.format(point="lpn", voltage="vinjn", current="iinjn", first="ac1", phase=1,
                                      fchop=CHOP_HZ))

    lines += ["alter vphi1 dc = 0", "alter vphi2 dc = op1.vddv", "alter rloopn = 1e30", "alter rloopp = 1",
              "alter vinjn acmag = 0", "alter vinjp acmag = 1",
              "op", "let vos_2 = v(out) - v(xdut.vgn)", "let balance_2 = v(out) - v(vcm)"]
    if loop:
        lines.append(LOOP_GAIN.format(point="lpp", voltage="vinjp", current="iinjp", first="ac3", phase=2,
                                      fchop=CHOP_HZ))

    names = ota_names(nominal, loop)
    lines += [f'echo "result {name} $&{vector}"' for name, vector in names.items()]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), list(names)


def ota_names(nominal, loop):
    names = {f"{name}_{phase}": f"op{phase}.{name}_{phase}" for name in ("vos", "balance") for phase in (1, 2)}
    if nominal:
        names.update({name: f"op1.{name}" for name in OTA_NODES})
    if loop:
        for phase, plot in ((1, "ac2"), (2, "ac4")):
            names.update({f"{name}_{phase}": f"{plot}.{name}_{phase}" for name in ("a0", "phase0", "tchop")})
    return names


BLOCKS = """
vdd vdd 0 {vdd}

* gates driven, every other terminal held at its operating point
vgp gp 0 dc {v_gate} ac 1
vgn gn 0 dc {v_gate}
vcp cp 0 dc {vdd/2} ac 0
vcn cn 0 {vdd/2}
vfp fp 0 dc {v_vcm} ac 0
vfn fn 0 {v_vcm}
vvcm vcm 0 {v_vcm}
vs s 0 {v_s}
vxp xp 0 {v_xp}
vxn xn 0 {v_xn}
vwell well 0 {v_well}
vvfold vfold 0 {v_vfold}
xcaps 0 cp cn fp fn gp gn capbank
xpseudo vcm gp gn pseudores
xpair gp gn s xp xn well vfold 0 inpair

* choppers held in phase 1 with both inputs on one swept source, each leg loaded by a test current
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vsw sw 0 {v_vcm}
itestin 0 chp 10n
itestout 0 fbn 10n
itestvcm 0 fbp 10n
xchopin vdd 0 sw sw chp chn p1 p1b p2 p2b chop_in
xchopfb vdd 0 sw sw fbp fbn p1 p1b p2 p2b chop_fb

.control
set num_threads=1
let omega = 2*pi*20k
ac lin 1 20k 20k
let cin = imag(i(vcp))/omega
let cfb = imag(i(vfp))/omega
let cgate = -imag(i(vgp))/omega
let gm1 = -real(i(vxp))
alter vgp acmag = 0
alter vcp acmag = 1
ac lin 1 20k 20k
let ccp = -imag(i(vcp))/omega
alter vcp acmag = 0
alter vfp acmag = 1
ac lin 1 20k 20k
let cfp = -imag(i(vfp))/omega
alter vfp acmag = 0
"""

BLOCK_RESULTS = """
let ron_in = (v(chp) - v(sw))/10n
let ron_out = (v(fbn) - v(sw))/10n
let ron_vcm = (v(fbp) - v(sw))/10n
set wr_singlescale
wrdata switches.txt ron_in ron_out ron_vcm
let points = length(ron_in)
echo "result cin $&ac1.cin"
echo "result cfb $&ac1.cfb"
echo "result cgate $&ac1.cgate"
echo "result gm1 $&ac1.gm1"
echo "result ccp $&ac2.ccp"
echo "result cfp $&ac3.cfp"
echo "result points $&points"
.endc
.end
"""

BLOCK_NAMES = ["cin", "cfb", "cgate", "gm1", "ccp", "cfp", "points"]

NOISE = """
vdd vdd 0 {vdd}

* pair, current choppers held in phase 1 and folded cascode, with the bias lines and O1 held
vgp gp 0 dc {v_gate} ac 1
vgn gn 0 dc {v_gate}
vwell well 0 {v_well}
vvfold vfold 0 {v_vfold}
vbp vbp 0 {v_vbp}
vbn vbn 0 {v_vbn}
vbnc vbnc 0 {v_vbnc}
vbpc vbpc 0 {v_vbpc}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vo1 o1 0 {v_o1}
hsense sense 0 vo1 1
xpair gp gn s xp xn well vfold 0 inpair
xchopout vdd 0 xp xn ap an yp yn zp zn p1 p1b p2 p2b chop_out
xfold vdd 0 s xp xn ap an yp yn zp zn o1 vbp vbn vbnc vbpc fold

.control
set num_threads=1
noise v(sense) vgp dec 20 10 300k
setplot noise1
wrdata ota_noise.txt inoise_spectrum
let points = length(inoise_spectrum)
echo "result points $&points"
.endc
.end
"""

TRANSIENT = """
* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

vsigp sigp 0 pwl(0 {vdd/2} 1m {vdd/2} 1.01m {vdd/2+2.5m} 2m {vdd/2+2.5m} 2.01m {vdd/2-2.5m})
vsign sign 0 pwl(0 {vdd/2} 1m {vdd/2} 1.01m {vdd/2-2.5m} 2m {vdd/2-2.5m} 2.01m {vdd/2+2.5m})

.control
set num_threads=1
save v(out) v(vcm)
tran 0.1u 3m 0 0.5u

* ten whole chopping periods at each level
meas tran vpos avg v(out) from=1.5m to=2m
meas tran vneg avg v(out) from=2.5m to=3m
meas tran vcmpos avg v(vcm) from=1.5m to=2m
meas tran vcmneg avg v(vcm) from=2.5m to=3m
echo "result vpos $&vpos"
echo "result vneg $&vneg"
echo "result vcmpos $&vcmpos"
echo "result vcmneg $&vcmneg"
.endc
.end
"""

TRANSIENT_NAMES = ["vpos", "vneg", "vcmpos", "vcmneg"]

RIPPLE = """
* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}

.control
set num_threads=1
save v(out)
tran 0.1u 0.32m 0 0.5u
linearize v(out)
wrdata ripple.txt v(out)
let points = length(v(out))
echo "result points $&points"
.endc
.end
"""

# the loop alone: OUT a triangle of the given slope on the clocks of chopped.inc, the folding nodes held;
# the integrator's state is the charge on cint, VI - VR, since VR follows VI for tens of microseconds
LOOP_BLOCK = """
vdd vdd 0 {{vdd}}
vvcm vcm 0 {{v_vcm}}
vxp xp 0 {{v_xp}}
vxn xn 0 {{v_xn}}
vvbp vbp 0 {{v_vbp}}
vvbn vbn 0 {{v_vbn}}
vzero zero 0 0
vp1 p1 0 pulse({{vdd}} 0 24.78u 10n 10n 25.2u 50u)
vp1b p1b 0 pulse(0 {{vdd}} 24.78u 10n 10n 25.2u 50u)
vp2 p2 0 pulse(0 {{vdd}} 24.99u 10n 10n 24.78u 50u)
vp2b p2b 0 pulse({{vdd}} 0 24.99u 10n 10n 24.78u 50u)
vout out 0 pwl({points})
xrrl vdd 0 out vcm xp xn p1 p1b p2 p2b vbp vbn zero rrl
.ic v(xrrl.vi)={{v_vr}}

.control
set num_threads=1
save v(xrrl.vi) v(xrrl.vr) i(vxp) i(vxn)
tran 0.1u {stop:g} 0 0.2u
let icor = i(vxp) - i(vxn)
let held = v(xrrl.vi) - v(xrrl.vr)
meas tran vi_first find held at={first:g}
meas tran vi_last find held at={last:g}
meas tran icor_first find icor at={first:g}
meas tran icor_last find icor at={last:g}
echo "result vi_first $&vi_first"
echo "result vi_last $&vi_last"
echo "result icor_first $&icor_first"
echo "result icor_last $&icor_last"
.endc
.end
"""

LOOP_BLOCK_NAMES = ["vi_first", "vi_last", "icor_first", "icor_last"]

# the whole amplifier started with VI off its zero: the correction, and with it the triangle, decays
# with the loop's time constant
DECAY = """
.ic v(xdut.xrrl.vi)={start:.6f}

* adc input, always tracking
radc out adc 1k
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

vsigp sigp 0 {{vdd/2}}
vsign sign 0 {{vdd/2}}

.control
set num_threads=1
save v(xdut.xrrl.vi) v(xdut.xrrl.vr)
tran 0.1u {stop:g} 0 0.5u
linearize v(xdut.xrrl.vi) v(xdut.xrrl.vr)
let held = v(xdut.xrrl.vi) - v(xdut.xrrl.vr)
wrdata decay.txt held
let points = length(held)
echo "result points $&points"
.endc
.end
"""


# the bench

def environment():
    root = Path.cwd()
    env = {
        "dir": setting("SIGNOFF_DIR"),
        "header": setting("SIGNOFF_HEADER"),
        "netlist": setting("SIGNOFF_NETLIST"),
        "top": root / "spice" / "ccia.spice",
        "chopped": root / "benches" / "chopped.inc",
    }
    for key in ("temp", "vdd"):
        name = f"SIGNOFF_{key.upper()}"
        try:
            env[key] = float(setting(name))
        except ValueError:
            raise Failed(f"{name} reads '{os.environ[name]}'")
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    for key in ("top", "chopped"):
        if not env[key].is_file():
            raise Failed(f"no {env[key]}")
    return env


def check_loop(ota, deck):
    for phase in (1, 2):
        if abs(ota[f"balance_{phase}"]) > BALANCE_V:
            raise Failed(f"{deck}: OUT sits {ota[f'balance_{phase}'] * 1e3:.1f} mV from VCM in phase {phase}")
        if ota[f"a0_{phase}"] <= 1 or abs(ota[f"phase0_{phase}"]) > LOW_PHASE_DEG:
            raise Failed(f"{deck}: the loop gain sweep does not start below the dominant pole in phase {phase}")
        if ota[f"tchop_{phase}"] <= 0:
            raise Failed(f"{deck}: no loop gain at the chopping frequency in phase {phase}")


def mismatched(env):
    return bool(env.get("seed"))


def operating_point(env):
    text, names = ota_deck(env)
    ota = simulate(env["dir"], "ota", text, names)
    check_loop(ota, "ota")
    return ota, {name: ota[name] for name in OTA_NODES}


def blocks(env, op):
    low = max(SWEEP_MARGIN_V, op["v_vcm"] - SWEEP_V)
    high = min(env["vdd"] - SWEEP_MARGIN_V, op["v_vcm"] + SWEEP_V)
    text = ("CCIA model: capbank, pair and choppers at the OTA operating point\n" + includes(env)
            + parameters(op) + BLOCKS + f"dc vsw {low:.4f} {high:.4f} 5m" + BLOCK_RESULTS)
    values = simulate(env["dir"], "blocks", text, BLOCK_NAMES)
    for name in ("cin", "cfb", "cgate", "gm1", "ccp", "cfp"):
        if values[name] <= 0:
            raise Failed(f"blocks: {name} is not positive ({values[name]:.4g})")
    values["cp"] = values["cgate"] - values["cin"] - values["cfb"]
    if values["cp"] <= 0:
        raise Failed("blocks: the gate carries less than Cin and Cfb")

    table = read_columns(Path(env["dir"]) / "switches.txt", "blocks")
    if table.shape != (int(values["points"]), 4) or np.any(table[:, 1:] <= 0):
        raise Failed("blocks: switches.txt does not hold one positive resistance a leg at every step")
    values["switches"] = table
    return values


def ota_noise(env, op):
    text = "CCIA model: noise of the pair and the folded cascode at the OTA operating point\n" + includes(env)
    values = simulate(env["dir"], "noise", text + parameters(op) + NOISE, ["points"])
    table = read_columns(Path(env["dir"]) / "ota_noise.txt", "noise")
    if table.shape[0] != int(values["points"]):
        raise Failed(f"noise: {table.shape[0]} rows written for {int(values['points'])} points")
    freq, density = table[:, 0], table[:, 1]
    if np.any(density <= 0) or np.any(np.diff(freq) <= 0):
        raise Failed("noise: densities not positive or frequencies not increasing")
    return freq, density ** 2


def mismatch(env):
    offsets = []
    for seed in SAMPLES:
        text, names = ota_deck(env, seed)
        sample = simulate(env["dir"], f"ota_seed{seed}", text, names)
        for phase in (1, 2):
            if abs(sample[f"balance_{phase}"]) > BALANCE_V:
                raise Failed(f"ota_seed{seed}: OUT sits {sample[f'balance_{phase}'] * 1e3:.1f} mV "
                             f"from VCM in phase {phase}")
        offsets.append(model.split_offset(sample["vos_1"], sample["vos_2"]))
    return np.array(offsets)


def transistors(env):
    text = ("CCIA model: whole amplifier chopping, +-5 mV steps\n" + includes(env)
            + f".include {env['top']}\n.include {env['chopped']}\n" + TRANSIENT)
    values = simulate(env["dir"], "transient", text, TRANSIENT_NAMES)
    span = values["vpos"] - values["vneg"]
    if span <= 0:
        raise Failed(f"transient: OUT moved {span * 1e3:.3f} mV against the input step")
    return values, span / STEP_SPAN


def phase_ends(time, fchop, span):
    half = 1 / (2 * fchop)
    first = math.ceil((span[0] - PHASE_END + LATE) / half)
    last = math.floor((span[1] - PHASE_END + LATE) / half)
    if last - first < 3 or time[0] > span[0] or time[-1] < span[1] or np.any(np.diff(time) <= 0):
        raise Failed("ripple: the waveform does not cover whole chopping periods")
    return PHASE_END - LATE + half * np.arange(first, last + 1), first


def triangle_points(slope, stop, fchop=CHOP_HZ, level=0.0):
    # OUT ramps over each active phase, up in phase 1 and down in phase 2, and holds in the dead times
    half = 1 / (2 * fchop)
    active = PHASE_END
    points = [(0.0, level)]
    value = level
    start = 0.0
    direction = 1
    while start < stop:
        value += direction * slope * active
        points += [(start + active, value), (start + half, value)]
        start += half
        direction = -direction
    return points


def decay_time_constant(time, value, fchop, span, linear=DECAY_LINEAR_V):
    # the integrator's state read at the end of every phase and averaged over neighbours, so that its
    # ripple at the clock drops out, fitted by a final value plus one exponential. A corner's own chopper
    # offset can leave the state far from its end, where the loop moves at the integrator's slew rate,
    # so the fit begins where the state has come within linear of its last value.
    instants, _ = phase_ends(time, fchop, span)
    samples = np.interp(instants, time, value)
    pairs = (samples[1:] + samples[:-1]) / 2
    middles = (instants[1:] + instants[:-1]) / 2
    if np.ptp(pairs) <= 0:
        raise Failed("decay: the loop's state does not change")
    far = np.nonzero(np.abs(pairs - pairs[-1]) > linear)[0]
    if len(far):
        pairs, middles = pairs[far[-1] + 1:], middles[far[-1] + 1:]
    if len(pairs) < DECAY_POINTS:
        raise Failed(f"decay: the loop's state comes within {linear * 1e3:g} mV of its end too late to fit")

    def shape(t, final, start, tau):
        return final + start * np.exp(-(t - middles[0]) / tau)

    guess = (pairs[-1], pairs[0] - pairs[-1], (span[1] - span[0]) / 5)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", OptimizeWarning)
            fitted, _ = curve_fit(shape, middles, pairs, p0=guess, maxfev=2000)
    except (RuntimeError, ValueError, OptimizeWarning) as error:
        raise Failed(f"decay: no exponential fits the loop's state ({error})")
    final, start, tau = fitted
    residual = pairs - shape(middles, *fitted)
    if not 0 < tau < span[1] - span[0] or abs(start) < 10 * np.std(residual):
        raise Failed(f"decay: the fit gives no clear time constant (tau {tau * 1e6:.1f} us)")
    return float(tau), float(start)


def triangle(time, out, fchop, span):
    # OUT is read just before each active phase ends, which leaves out the glitches at the phase changes.
    # The ripple-reduction loop shrinks the triangle from t = 0, at its slew rate for a large one and
    # exponentially for a small one, so the steps are fitted by a parabola in time and read at t = 0;
    # each step is averaged with the next one to leave out a slow drift.
    instants, _ = phase_ends(time, fchop, span)
    steps = np.abs(np.diff(np.interp(instants, time, out)))
    pairs = (steps[1:] + steps[:-1]) / 2
    middles = instants[1:-1]
    return float(np.polyfit(middles, pairs, 2)[-1])


def loop_block(env, op, slope):
    first, last = LOOP_READ
    points = " ".join(f"{t:.9g} {v:.9g}" for t, v in triangle_points(slope, last + 25e-6, level=op["v_vcm"]))
    text = ("CCIA model: ripple-reduction loop alone, OUT a triangle\n" + includes(env) + parameters(op)
            + LOOP_BLOCK.format(points=points, stop=last + 5e-6, first=first, last=last))
    return simulate(env["dir"], f"loop_{'up' if slope > 0 else 'down'}", text, LOOP_BLOCK_NAMES)


def loop_parameters(env, op):
    up = loop_block(env, op, LOOP_SLOPE)
    down = loop_block(env, op, -LOOP_SLOPE)
    span = LOOP_READ[1] - LOOP_READ[0]
    drift_up = (up["vi_last"] - up["vi_first"]) / span
    drift_down = (down["vi_last"] - down["vi_first"]) / span
    gain = abs(drift_up - drift_down) / (2 * LOOP_SLOPE)
    moved = up["vi_last"] - down["vi_last"]
    if gain <= 0 or abs(moved) < 1e-4:
        raise Failed("loop: VI - VR does not follow the triangle")
    gc = abs((up["icor_last"] - down["icor_last"]) / moved)
    return {"gain": gain, "gc": gc, "drift": (drift_up + drift_down) / 2}


def loop_decay(env, op):
    chopped = [line for line in env["chopped"].read_text().splitlines() if "xdut.zero" not in line]
    text = ("CCIA model: whole amplifier started off zero correction\n" + includes(env)
            + f".include {env['top']}\n" + "\n".join(chopped) + "\n"
            + DECAY.format(start=op["v_vr"] + DECAY_START_V, stop=DECAY_STOP))
    values = simulate(env["dir"], "decay", text, ["points"])
    table = read_columns(Path(env["dir"]) / "decay.txt", "decay")
    if table.shape[0] != int(values["points"]):
        raise Failed(f"decay: {table.shape[0]} rows written for {int(values['points'])} points")
    tau, _ = decay_time_constant(table[:, 0], table[:, 1], CHOP_HZ, DECAY_SPAN)
    return tau


def sample_figures(env):
    text, names = ota_deck(env, loop=True)
    ota = simulate(env["dir"], "ota_sample", text, names)
    check_loop(ota, "ota_sample")
    _, chopped = model.split_offset(ota["vos_1"], ota["vos_2"])
    gbw = CHOP_HZ * (ota["tchop_1"] + ota["tchop_2"]) / 2
    predicted = model.ripple(chopped, gbw, CHOP_HZ, DEAD_TIME)

    text = ("CCIA model: whole amplifier chopping, inputs at the common mode\n" + includes(env)
            + f".include {env['top']}\n.include {env['chopped']}\n" + RIPPLE)
    values = simulate(env["dir"], "ripple", text, ["points"])
    table = read_columns(Path(env["dir"]) / "ripple.txt", "ripple")
    if table.shape[0] != int(values["points"]):
        raise Failed(f"ripple: {table.shape[0]} rows written for {int(values['points'])} points")
    measured = triangle(table[:, 0], table[:, 1], CHOP_HZ, RIPPLE_SPAN)
    if measured <= 0:
        raise Failed("ripple: OUT does not move between phases")
    return {
        "vos_chopped_uv": chopped * 1e6,
        "gbw_khz": gbw * 1e-3,
        "ripple_model_mv": predicted * 1e3,
        "ripple_transistor_mv": measured * 1e3,
        "ripple_ratio": predicted / measured,
    }


def figures(env):
    ota, op = operating_point(env)
    caps = blocks(env, op)
    freq, density = ota_noise(env, op)
    offsets = mismatch(env)
    measured, gain_transistor = transistors(env)

    cin, cfb, cp = caps["cin"], caps["cfb"], caps["cp"]
    a0 = model.chopped_gain(ota["a0_1"], ota["a0_2"])
    gbw = CHOP_HZ * (ota["tchop_1"] + ota["tchop_2"]) / 2
    volts, ron_in = caps["switches"][:, 0], caps["switches"][:, 1]
    ron_source = float(np.interp(env["vdd"] / 2, volts, ron_in))
    gain_model = model.closed_loop_gain(cin, cfb, cp, a0)

    residual, _ = model.split_offset(ota["vos_1"], ota["vos_2"])
    vos_sigma = float(np.std(offsets[:, 1], ddof=1))
    residual_sigma = float(np.std(offsets[:, 0], ddof=1))
    white = model.thermal(2 * (SOURCE_OHM + ron_source), env["temp"])
    noise, _ = model.input_noise(freq, density, white, cin, cfb, cp, CHOP_HZ)

    loop = loop_parameters(env, op)
    cc = model.miller_capacitance(caps["gm1"], gbw)
    tau_model = model.loop_time_constant(cc, loop["gc"], loop["gain"])
    tau_transistor = loop_decay(env, op)

    midpoint = (measured["vpos"] + measured["vneg"] - measured["vcmpos"] - measured["vcmneg"]) / 2
    return {
        "cin_pf": cin * 1e12,
        "cfb_ff": cfb * 1e15,
        "cp_ff": cp * 1e15,
        "noise_gain": model.noise_gain(cin, cfb, cp),
        "a0_db": model.db(a0),
        "gbw_khz": gbw * 1e-3,
        "gm1_us": caps["gm1"] * 1e6,
        "rin_mohm": model.chopped_resistance(caps["ccp"], CHOP_HZ, DEAD_TIME) * 1e-6,
        "ron_in_kohm": ron_source * 1e-3,
        "gain_model_db": model.db(gain_model),
        "gain_transistor_db": model.db(gain_transistor),
        "gain_diff_db": model.db(gain_model) - model.db(gain_transistor),
        "vos_sigma_uv": vos_sigma * 1e6,
        "ripple_sigma_mv": model.ripple(vos_sigma, gbw, CHOP_HZ, DEAD_TIME) * 1e3,
        "offset_model_uv": model.input_offset(residual, cin, cfb, cp) * 1e6,
        "offset_sigma_model_uv": model.input_offset(residual_sigma, cin, cfb, cp) * 1e6,
        "offset_transistor_uv": midpoint / gain_transistor * 1e6,
        "noise_model_nv": noise * 1e9,
        "cc_pf": cc * 1e12,
        "loop_gain": loop["gain"],
        "loop_gc_us": loop["gc"] * 1e6,
        "loop_floor_model_mv": model.loop_floor(loop["drift"], loop["gain"], CHOP_HZ, DEAD_TIME) * 1e3,
        "loop_tau_model_us": tau_model * 1e6,
        "loop_tau_transistor_us": tau_transistor * 1e6,
        "loop_tau_ratio": tau_model / tau_transistor,
    }


def main():
    try:
        env = environment()
        values = sample_figures(env) if mismatched(env) else figures(env)
        for name, value in values.items():
            if not math.isfinite(value):
                raise Failed(f"{name} is not finite")
    except Failed as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
