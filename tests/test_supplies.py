import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "supplies"
SCRIPT = ROOT / "benches" / "supplies.py"

sys.path.insert(0, str(ROOT / "benches"))
import supplies  # noqa: E402


def test_committed_twin_matches_the_top_level():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True, text=True,
                            check=False)
    assert result.returncode == 0, result.stderr


def test_twin_of_a_case_netlist():
    netlist, blocks = supplies.twin((CASES / "latis.spice").read_text(), "latis.spice")
    assert netlist == (CASES / "twin.spice").read_text()
    assert blocks.splitlines()[1] == "set supply_blocks = ( a b )"


def test_every_channel_block_is_probed():
    netlist, blocks = supplies.twin((ROOT / "spice" / "latis.spice").read_text(), "latis.spice")
    names = blocks.splitlines()[1].split("(")[1].split(")")[0].split()
    assert "csa" in names and "bias" in names
    for name in names:
        assert f"vsupply_{name} vdd supply_{name} 0" in netlist.splitlines()


@pytest.mark.parametrize("text, message", [
    (".subckt other a vdd\n.ends\n", "no .subckt latis"),
    (".subckt latis a vdd\nxa a vdd blk\n", "has no .ends"),
    (".subckt latis a vcc\nxa a vcc blk\n.ends\n", "no vdd port"),
    (".subckt latis a vdd\nxa a vdd blk\nXA a vdd blk\n.ends\n", "gives no new block name"),
    (".subckt latis a vdd\n.include x.spice\n.ends\n", ".include inside"),
    (".subckt latis a vdd\nxa a b blk\n.ends\n", "no instance"),
    ("+ a b\n.subckt latis a vdd\n.ends\n", "continuation line before any card"),
    (".subckt latis a vdd\nxa blk\n.ends\n", "cannot read instance xa"),
    (".subckt latis a vdd\n.ends\n.subckt latis b vdd\n.ends\n", "second .subckt latis"),
])
def test_bad_netlists(text, message):
    with pytest.raises(supplies.SuppliesError, match=message):
        supplies.twin(text, "latis.spice")
