import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402


def test_named_columns_known_answer():
    found = waves.read_waves(CASES / "model_wave.txt")
    assert list(found) == ["time", "v(y)", "i(vpz)"]
    assert found["time"] == [0.0, 1e-9, 2e-9]
    assert found["v(y)"] == [0.8, 0.79, 0.78]
    assert found["i(vpz)"] == [1e-9, 2e-9, 3e-9]


def test_columns_named_by_the_caller():
    found = waves.read_waves(CASES / "waves" / "unnamed.txt", ("time", "v(out)"), rising=True)
    assert found == {"time": [0.0, 1e-9], "v(out)": [0.5, 0.6]}


def test_sweep_may_run_down_unless_it_must_rise():
    found = waves.read_waves(CASES / "waves" / "falling_sweep.txt")
    assert found["v-sweep"] == [0.2, 0.15, 0.1]
    assert found["v(out)"] == [0.52, 0.48, 0.41]
    with pytest.raises(waves.WaveError, match="runs backwards"):
        waves.read_waves(CASES / "waves" / "falling_sweep.txt", rising=True)


def test_column_by_name():
    found = waves.read_waves(CASES / "model_wave.txt")
    assert waves.column(found, "v(y)") == [0.8, 0.79, 0.78]
    with pytest.raises(waves.WaveError, match="no column v\\(d\\)"):
        waves.column(found, "v(d)")


@pytest.mark.parametrize("path, message", [
    ("model_wave_ragged.txt", "ragged row"),
    ("model_wave_bad_number.txt", "cannot parse"),
    ("model_wave_nan.txt", "non-finite"),
    ("model_empty.params", "empty file"),
    ("waves/both_ways.txt", "not monotonic"),
    ("waves/one_row.txt", "fewer than two rows"),
    ("waves/header_only.txt", "no data rows"),
    ("waves/repeated.txt", "repeats a name"),
    ("waves/unnamed.txt", "header must name"),
    ("no_such.txt", "no such file"),
])
def test_bad_files_fail(path, message):
    with pytest.raises(waves.WaveError, match=message):
        waves.read_waves(CASES / path)
