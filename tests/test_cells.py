import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cells.py"

sys.path.insert(0, str(ROOT / "benches"))
import cells  # noqa: E402

BOLTZMANN = 1.380649e-23
GM = 100e-6
I0 = 1e-6
ITAIL = 20e-6
GO_SHARE = 0.004
NEF = 3.5
TEMP_C = 27.0
VOUT_OP = 0.35


def tanh_knee():
    # x at which tanh(x)/x falls 2 % below 1
    low, high = 0.01, 1.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if 1.0 - math.tanh(middle) / middle > 0.02:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


KNEE = tanh_knee()


def write_table(path, names, columns):
    lines = [
        "                              * cell bench",
        "                              DC transfer characteristic  Wed Dec 23 03:38:24  2026",
        "-" * 80,
        "Index   " + "".join(f"{name:<16}" for name in names),
        "-" * 80,
    ]
    for index, row in enumerate(zip(*columns)):
        lines.append(f"{index}\t" + "".join(f"{value:.10e}\t" for value in row))
    path.write_text("\n".join(lines) + "\n")


def tanh_current(vin, v_pos, v_neg):
    scale = v_pos if vin >= 0 else v_neg
    return I0 + GM * scale * math.tanh(vin / scale)


def make_cell(folder, v_pos=0.1, v_neg=0.06, step=0.25e-3, span=0.3, sign=1.0,
              noise=None, log=None):
    folder.mkdir(parents=True, exist_ok=True)
    count = int(round(2 * span / step))
    vin = [-span + index * step for index in range(count + 1)]
    write_table(folder / "transfer.txt", ["vin", "iout"],
                [vin, [sign * tanh_current(v, v_pos, v_neg) for v in vin]])

    # curvature with a sweep that is not centred on vout_op, so a global slope would be wrong
    vout = [0.1 + index * 0.005 for index in range(161)]
    go = GO_SHARE * GM
    write_table(folder / "outcond.txt", ["vout", "iout"],
                [vout, [2e-6 - go * (v - VOUT_OP) + 4e-5 * (v - VOUT_OP) ** 2 for v in vout]])

    frequency = [1e3 * 10 ** ((index + 0.5) / 7) for index in range(36)]
    white = math.sqrt(NEF * 4 * BOLTZMANN * (TEMP_C + 273.15) * GM)
    density = noise(frequency) if noise else [white] * len(frequency)
    write_table(folder / "noise.txt", ["frequency", "inoise"], [frequency, density])

    text = log if log is not None else (
        f"No. of Data Rows : 1\nitail = {ITAIL:e}\ntemp_c = {TEMP_C:g}\nvout_op = {VOUT_OP:g}\n")
    (folder / "run.log").write_text(text)
    return folder


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          cwd=ROOT, env=env, check=False)


# known cell

@pytest.mark.parametrize("v_pos, v_neg", [(0.1, 0.06), (0.06, 0.1)])
def test_tanh_cell(tmp_path, v_pos, v_neg):
    figures = cells.cell(make_cell(tmp_path, v_pos, v_neg))
    assert list(figures) == ["gm_us", "go_pct", "nef_1mhz", "v2_pos_mv", "v2_neg_mv",
                             "share_pos", "share_neg"]
    assert figures["gm_us"] == pytest.approx(100.0, rel=1e-3)
    assert figures["go_pct"] == pytest.approx(100 * GO_SHARE, rel=1e-3)
    assert figures["nef_1mhz"] == pytest.approx(NEF, rel=1e-3)

    # the fitted gm sits about 1.6e-4 below the slope at zero, which moves a 2 % point by about
    # 25 times that
    assert figures["v2_pos_mv"] == pytest.approx(1e3 * KNEE * v_pos, rel=1e-2)
    assert figures["v2_neg_mv"] == pytest.approx(1e3 * KNEE * v_neg, rel=1e-2)
    assert figures["share_pos"] == pytest.approx(GM * v_pos * math.tanh(KNEE) / ITAIL, rel=1e-2)
    assert figures["share_neg"] == pytest.approx(GM * v_neg * math.tanh(KNEE) / ITAIL, rel=1e-2)


def test_noise_at_one_megahertz_on_a_sloped_spectrum(tmp_path):
    # 1/f power law between grid points that miss 1 MHz, which log-log interpolation follows
    # exactly and a linear one misses by about 2 %
    at_corner = math.sqrt(NEF * 4 * BOLTZMANN * (TEMP_C + 273.15) * GM)
    figures = cells.cell(make_cell(tmp_path, noise=lambda freqs: [
        at_corner * math.sqrt(1e6 / f) for f in freqs]))
    assert figures["nef_1mhz"] == pytest.approx(NEF, rel=1e-3)


def test_nef_follows_temperature(tmp_path):
    log = f"itail = {ITAIL:e}\ntemp_c = -20\nvout_op = {VOUT_OP:g}\n"
    figures = cells.cell(make_cell(tmp_path, log=log))
    assert figures["nef_1mhz"] == pytest.approx(NEF * 300.15 / 253.15, rel=1e-3)


# bad input

@pytest.mark.parametrize("name", ["transfer.txt", "outcond.txt", "noise.txt", "run.log"])
def test_missing_file(tmp_path, name):
    (make_cell(tmp_path) / name).unlink()
    with pytest.raises(cells.MeasureError, match="no such file"):
        cells.cell(tmp_path)


def test_swapped_sign(tmp_path):
    with pytest.raises(cells.MeasureError, match="wrong sign"):
        cells.cell(make_cell(tmp_path, sign=-1.0))


def test_garbled_number(tmp_path):
    path = make_cell(tmp_path) / "transfer.txt"
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(cells.MeasureError, match="cannot parse"):
        cells.cell(tmp_path)


def test_wrong_column(tmp_path):
    path = make_cell(tmp_path) / "noise.txt"
    path.write_text(path.read_text().replace("inoise ", "onoise "))
    with pytest.raises(cells.MeasureError, match="missing column inoise"):
        cells.cell(tmp_path)


@pytest.mark.parametrize("log, message", [
    (f"temp_c = 27\nvout_op = {VOUT_OP}\n", "expected one itail line, found 0"),
    (f"itail = 2e-5\ntemp_c = 27\ntemp_c = 28\nvout_op = {VOUT_OP}\n", "expected one temp_c line, found 2"),
    (f"itail = 2e-5\ntemp_c = 27\nvout_op = high\n", "cannot parse"),
    (f"itail = 0\ntemp_c = 27\nvout_op = {VOUT_OP}\n", "itail must be positive"),
])
def test_bad_log(tmp_path, log, message):
    with pytest.raises(cells.MeasureError, match=message):
        cells.cell(make_cell(tmp_path, log=log))


def test_sweep_too_narrow(tmp_path):
    with pytest.raises(cells.MeasureError, match="widen the sweep"):
        cells.cell(make_cell(tmp_path, span=0.02))


def test_too_few_points_for_gm(tmp_path):
    with pytest.raises(cells.MeasureError, match="transfer: 3 points within 2 mV"):
        cells.cell(make_cell(tmp_path, step=1.5e-3))


@pytest.mark.parametrize("positive, message", [
    ([0.1, 0.2], "% off at the first positive point, 100 mV"),
    ([0.002 + 0.01 * index for index in range(1, 20)], "steps 10 mV at the positive 2 % point"),
])
def test_sweep_too_coarse_for_the_knee(tmp_path, positive, message):
    folder = make_cell(tmp_path)
    vin = [-0.3 + index * 0.25e-3 for index in range(1201)] + positive
    write_table(folder / "transfer.txt", ["vin", "iout"], [vin, [tanh_current(v, 0.1, 0.06) for v in vin]])
    with pytest.raises(cells.MeasureError, match=message):
        cells.cell(folder)


def test_rounding_residue_at_zero(tmp_path):
    # a dc sweep from -0.4 V in 0.5 mV steps reaches 3.3e-16 V rather than 0, where the cell's
    # current differs from its offset by rounding alone
    folder = make_cell(tmp_path)
    vin = [-0.4 + index * 0.5e-3 for index in range(1601)]
    vin[800] = 3.3e-16
    iout = [tanh_current(v, 0.1, 0.06) for v in vin]
    iout[800] = I0 + 1e-15
    write_table(folder / "transfer.txt", ["vin", "iout"], [vin, iout])
    figures = cells.cell(folder)
    assert figures["v2_pos_mv"] == pytest.approx(1e3 * KNEE * 0.1, rel=1e-2)
    assert figures["v2_neg_mv"] == pytest.approx(1e3 * KNEE * 0.06, rel=1e-2)


def test_one_sided_sweep(tmp_path):
    folder = make_cell(tmp_path)
    vin = [index * 0.25e-3 for index in range(1201)]
    write_table(folder / "transfer.txt", ["vin", "iout"], [vin, [tanh_current(v, 0.1, 0.06) for v in vin]])
    with pytest.raises(cells.MeasureError, match="no negative vin"):
        cells.cell(folder)


def test_vout_op_outside_the_sweep(tmp_path):
    log = f"itail = {ITAIL:e}\ntemp_c = 27\nvout_op = 1.5\n"
    with pytest.raises(cells.MeasureError, match="outcond: 0 points"):
        cells.cell(make_cell(tmp_path, log=log))


def test_noise_range_without_one_megahertz(tmp_path):
    folder = make_cell(tmp_path)
    write_table(folder / "noise.txt", ["frequency", "inoise"], [[1e3, 1e4, 1e5], [1e-12] * 3])
    with pytest.raises(cells.MeasureError, match="does not hold 1e\\+06 Hz"):
        cells.cell(folder)


# command line

def test_cli_prints_figures(tmp_path):
    folder = make_cell(tmp_path)
    result = run(str(folder))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["gm_us", "go_pct", "nef_1mhz", "v2_pos_mv", "v2_neg_mv", "share_pos", "share_neg"]
    assert float(result.stdout.splitlines()[0].split(" = ")[1]) == pytest.approx(100.0, rel=1e-3)

    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["SIGNOFF_DIR"] = str(folder)
    assert run(env=env).stdout == result.stdout


def test_cli_fails_on_a_broken_run(tmp_path):
    folder = make_cell(tmp_path)
    (folder / "noise.txt").write_text("")
    result = run(str(folder))
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("cells.py: ") and "empty file" in result.stderr


def test_cli_needs_a_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert run(env=env).returncode == 2
    assert run("a", "b", env=env).returncode == 2
