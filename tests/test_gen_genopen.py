import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gen_genopen  # noqa: E402


def test_committed_copy_follows_the_top():
    assert gen_genopen.TARGET.read_text() == gen_genopen.opened(gen_genopen.SOURCE.read_text())


def test_only_gen_is_split():
    text = gen_genopen.opened(gen_genopen.SOURCE.read_text())
    assert "xbulkgen VDD VSS S IB GENOUT GENIN bulkgen" in text
    assert "xbulkmux VDD VSS FBB S GENIN WELL bulkmux" in text
    assert " GEN " not in text.replace(".subckt", "")
    assert "settle" in text


def test_a_top_without_the_bulk_lines_is_refused():
    source = gen_genopen.SOURCE.read_text().replace("xbulkmux VDD VSS FBB S GEN WELL bulkmux", "")
    with pytest.raises(ValueError):
        gen_genopen.opened(source)
    with pytest.raises(ValueError):
        gen_genopen.opened("* nothing\n")
