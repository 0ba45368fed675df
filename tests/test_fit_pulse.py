import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "fit_pulse.py"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True,
                          check=False)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def write_wave(path, tau, t0, peak, base):
    # the bench's uneven steps: fine ones at the start, 0.25 ns later, then the calibration steps
    times = [0.0, 1e-12, 2e-12, 4e-12, 8e-12] + [k * 0.25e-9 for k in range(1, 6800)]
    amplitude = peak / (4 ** 4 * math.exp(-4))
    lines = []
    for t in times:
        x = (t - t0) / tau
        value = base + (amplitude * x ** 4 * math.exp(-x) if x > 0 else 0.0)
        if t > 500e-9:
            value += 0.05
        lines.append(f" {t:.10e}  {value:.10e} ")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("tau, t0", [(5e-9, 112e-9), (6.5e-9, 104e-9)])
def test_known_pulse_recovered(tmp_path, tau, t0):
    write_wave(tmp_path / "pulse_wave.txt", tau, t0, 0.09, 0.52)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["tau_ns"] == pytest.approx(tau * 1e9, rel=1e-3)
    assert found["t0_ns"] == pytest.approx(t0 * 1e9, abs=0.02)
    assert found["delay_ns"] == pytest.approx(t0 * 1e9 - 100.75, abs=0.02)
    assert found["peak_mv"] == pytest.approx(90.0, rel=1e-3)
    assert found["base_mv"] == pytest.approx(520.0, abs=0.01)
    assert found["rms_pct"] < 0.05


@pytest.mark.parametrize("text", [
    "",
    "0 0.5\n1e-9 nan\n" * 20,
    "0 0.5 7\n" * 30,
    "0 0.5\n1e-9 zero\n",
    "".join(f"{k}e-9 0.5\n" for k in range(100)),
    "".join(f"{k % 50}e-9 0.5\n" for k in range(100)),
])
def test_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "pulse_wave.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("fit_pulse.py: ")
