import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"
SCRIPT = ROOT / "layout" / "merge.py"

sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402


def merged(name):
    return merge.merge((CASES / name).read_text().splitlines(keepends=True))


def devices(lines):
    return [line.split() for line in lines if line.startswith("Xm")]


# three fingers, one of them flipped, become one device with m=3 and the mean junctions of the
# majority orientation
def test_fingers_merge_into_one_device():
    first, narrow, pmos = devices(merged("fingers.spice"))
    assert first[:6] == ["Xm0", "out", "in", "vss", "vss", "sg13_lv_nmos"]
    params = dict(field.split("=") for field in first[6:])
    assert params["w"] == "10u" and params["l"] == "0.13u" and params["m"] == "3"
    assert float(params["ad"]) == pytest.approx(11e-12 / 3, rel=1e-5)
    assert float(params["as"]) == pytest.approx(10e-12 / 3, rel=1e-5)
    assert float(params["pd"]) == pytest.approx(32e-6 / 3, rel=1e-5)
    assert float(params["ps"]) == pytest.approx(28e-6 / 3, rel=1e-5)
    assert narrow[1:6] == ["out", "in", "vss", "vss", "sg13_lv_nmos"] and "w=5u" in narrow
    assert "m=1" in narrow
    assert pmos[1:6] == ["y", "out", "vdd", "vdd", "sg13_lv_pmos"] and "m=1" in pmos


def test_other_lines_are_copied():
    lines = merged("fingers.spice")
    assert "X5 vss bias cap_cmim l=50u w=50u\n" in lines
    assert "C0 out vss 1.5f\n" in lines
    assert lines[0] == "* csa, extracted by Magic\n" and lines[-1] == ".ends\n"
    assert sum(1 for line in lines if line.startswith("X")) == 4


@pytest.mark.parametrize("name, message", [
    ("no_width.spice", "has no w"),
    ("continued.spice", "continuation"),
    ("no_ends.spice", "no .ends"),
    ("bad_value.spice", "cannot read"),
    ("stray.spice", "stray field"),
])
def test_garbled_netlists_fail(name, message):
    with pytest.raises(merge.MergeError, match=message):
        merged(name)


@pytest.mark.parametrize("name", ["empty.spice", "missing.spice", "stray.spice"])
def test_command_fails_on_bad_input(name, tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), str(tmp_path / "out.spice")],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert "merge.py" in done.stderr
    assert not (tmp_path / "out.spice").exists()
