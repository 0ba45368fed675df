import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "curves"
SCRIPT = ROOT / "benches" / "curves.py"

sys.path.insert(0, str(ROOT / "benches"))
import curves  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, check=False)


def test_wave_known():
    times, values = curves.read_wave(CASES / "wave_known.txt")
    assert times == [0.0, 1e-9, 2e-9]
    assert values == [1.0, 1.5, 1.25]


@pytest.mark.parametrize("name", ["wave_ragged.txt", "wave_garbled.txt", "wave_backwards.txt",
                                  "wave_one_sample.txt", "no_such_wave.txt"])
def test_wave_bad(name):
    with pytest.raises(curves.CurveError):
        curves.read_wave(CASES / name)


def test_figures_skip_measure_lines():
    figures = curves.read_figures(CASES / "enc_35p" / "run.log")
    assert curves.figure(figures, "enc_e", "case") == 1600
    assert "vmax" not in figures


def test_figure_twice_or_missing_fails():
    figures = curves.read_figures(CASES / "enc_twice" / "run.log")
    with pytest.raises(curves.CurveError, match="2 times"):
        curves.figure(figures, "enc_e", "case")
    with pytest.raises(curves.CurveError, match="no figure"):
        curves.figure(figures, "itune_ua", "case")


def enc_rows(stdout):
    lines = stdout.splitlines()
    assert lines[0].startswith("cdet")
    return [tuple(float(field) for field in line.split()) for line in lines[1:]]


def test_enc_in_both_orders(tmp_path):
    forward = run("enc", tmp_path / "a.png", f"10={CASES / 'enc_10p'}", f"35={CASES / 'enc_35p'}")
    backward = run("enc", tmp_path / "b.png", f"35={CASES / 'enc_35p'}", f"10={CASES / 'enc_10p'}")
    assert forward.returncode == 0, forward.stderr
    assert backward.returncode == 0, backward.stderr
    assert enc_rows(forward.stdout) == enc_rows(backward.stdout) == [(10, 900, 30.01), (35, 1600, 29.98)]
    assert (tmp_path / "a.png").stat().st_size > 1000


@pytest.mark.parametrize("folder", ["enc_twice", "enc_missing", "no_such_folder"])
def test_enc_bad_run_fails(tmp_path, folder):
    result = run("enc", tmp_path / "a.png", f"10={CASES / 'enc_10p'}", f"35={CASES / folder}")
    assert result.returncode == 1
    assert "curves.py:" in result.stderr
    assert not (tmp_path / "a.png").exists()


def test_charge_deviation_known(tmp_path):
    # 4 + 2.5 q with residuals 5, -8, 3, 5, -8, 3 mV over a 254 mV full scale
    result = run("charge", ROOT / "tests" / "cases" / "lin_rising.txt", tmp_path / "c.png")
    assert result.returncode == 0, result.stderr
    deviations = [float(line.split()[2]) for line in result.stdout.splitlines()[1:]]
    expected = [100 * r / 254 for r in (5, -8, 3, 5, -8, 3)]
    assert deviations == pytest.approx(expected, abs=1e-3)


def test_window_reads_each_point(tmp_path):
    result = run("window", CASES / "window", tmp_path / "w.png")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    assert [(row[0], row[2], row[3], row[4]) for row in rows] == [
        ("25", "16.100", "25.02", "96.50"), ("30", "10.200", "30.01", "97.00"),
        ("40", "5.300", "39.97", "97.80")]


def test_itune_garbled_fails(tmp_path):
    result = run("itune", tmp_path / "i.png", f"tt={ROOT / 'tests' / 'cases' / 'lin_rising.txt'}")
    assert result.returncode == 1
    assert "missing column" in result.stderr


# the tune file lists the range ends and the trimmed points first; the curve runs along the current
def test_itune_sorts_by_current(tmp_path):
    result = run("itune", tmp_path / "i.png", f"tt={ROOT / 'tests' / 'cases' / 'tune_shuffled.txt'}")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    assert [row[1] for row in rows] == ["2.500", "5.000", "8.000", "12.000", "20.000", "40.000"]
    assert rows[0][2] == "60.00" and rows[-1][3] == f"{50 / 30:.4f}"
