import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch"

sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402


# gains 3.0, 3.2, 2.8 and 3.4 mV/fC, baselines 520, 524, 518 and 530 mV
def test_known_spread():
    result = mismatch.spread(mismatch.read_samples(CASES / "known"))
    assert result["samples"] == 4
    assert result["gain_mv_fc_mean"] == pytest.approx(3.1)
    assert result["gain_mv_fc_sigma"] == pytest.approx(math.sqrt(0.2 / 3))
    assert result["gain_sigma_over_mean"] == pytest.approx(math.sqrt(0.2 / 3) / 3.1)
    assert result["baseline_mv_mean"] == pytest.approx(523.0)
    assert result["baseline_mv_sigma"] == pytest.approx(math.sqrt(84 / 3))
    assert result["baseline_mv_worst"] == 530.0 and result["baseline_mv_worst_sample"] == 4


# the gain's worst is the lowest sample or the highest, whichever lies further from the mean
def test_worst_in_either_direction():
    low = {1: {"gain_mv_fc": 3.0, "baseline_mv": 1.0}, 2: {"gain_mv_fc": 3.1, "baseline_mv": 1.0},
           3: {"gain_mv_fc": 2.5, "baseline_mv": 1.0}}
    high = {1: {"gain_mv_fc": 3.0, "baseline_mv": 1.0}, 2: {"gain_mv_fc": 3.6, "baseline_mv": 1.0},
            3: {"gain_mv_fc": 2.9, "baseline_mv": 1.0}}
    assert mismatch.spread(low)["gain_mv_fc_worst_sample"] == 3
    assert mismatch.spread(high)["gain_mv_fc_worst_sample"] == 2


@pytest.mark.parametrize("name, message", [
    ("garbled", "cannot parse"),
    ("gap", "not 1 to 2"),
    ("missing", "No such file|no such"),
])
def test_bad_runs_fail(name, message):
    with pytest.raises((MeasureError, OSError), match=message):
        mismatch.read_samples(CASES / name)


def test_command_fails_without_runs(tmp_path):
    assert mismatch.main([str(tmp_path)]) == 1
    assert mismatch.main([]) == 2
