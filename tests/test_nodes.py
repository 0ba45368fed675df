import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
SCRIPT = ROOT / "benches" / "nodes.py"

sys.path.insert(0, str(ROOT / "benches"))
import nodes  # noqa: E402

NODES = ["xdut.xcsa.x", "xdut.d", "out"]


def pulse(peak, dip, baseline=0.5, slope=0.0):
    # baseline drifting at slope V/s up to the charge, then a peak at 130 ns and a dip at 220 ns
    def wave(time):
        if time <= 100e-9:
            return baseline + slope * (time - 99e-9)
        start = baseline + slope * 1e-9
        if time <= 130e-9:
            return start + peak * (time - 100e-9) / 30e-9
        if time <= 220e-9:
            return start + peak + (dip - peak) * (time - 130e-9) / 90e-9
        return start + dip
    return wave


def write_waves(path, waves, names=None, end=300e-9, step=1e-9):
    names = names or list(waves)
    lines = [" time            " + "".join(f"v({name})".ljust(16) for name in names)]
    count = int(round(end / step))
    for index in range(count + 1):
        time = index * step
        lines.append(f" {time:.8e}  " + "  ".join(f"{waves[name](time):.8e}" for name in names) + " ")
    path.write_text("\n".join(lines) + "\n")


def swings_folder(folder, small, large):
    folder.mkdir(parents=True, exist_ok=True)
    write_waves(folder / "swings_10fc.txt", small)
    write_waves(folder / "swings_100fc.txt", large)
    return folder


def tune_folder(folder, short, long, tp_short=25.1, tp_long=39.8):
    folder.mkdir(parents=True, exist_ok=True)
    write_waves(folder / "tune_nodes_25ns.txt", short, end=400e-9)
    write_waves(folder / "tune_nodes_40ns.txt", long, end=400e-9)
    (folder / "run.log").write_text(
        f"itune_25ns_ua = 14.8\ntp_25ns_ns = {tp_short}\nitune_40ns_ua = 6.25\ntp_40ns_ns = {tp_long}\n")
    return folder


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          cwd=ROOT, env=env, check=False)


# reader and swing

def test_ngspice_wrdata_sample():
    # a rises 0.3 V then dips 0.1 V below its baseline, out falls 0.4 V then rises 0.15 V above it
    assert nodes.swings_of(FIXTURES / "wrdata_sample.txt") == pytest.approx(
        {"xdut.a": 300.0, "out": -400.0}, rel=1e-9)


@pytest.mark.parametrize("peak, dip, expected", [
    (0.03, -0.01, 30.0), (-0.03, 0.01, -30.0), (0.01, -0.03, -30.0), (-0.01, 0.03, 30.0),
])
def test_swing_keeps_the_larger_excursion_and_its_sign(tmp_path, peak, dip, expected):
    write_waves(tmp_path / "wave.txt", {"out": pulse(peak, dip)})
    assert nodes.swings_of(tmp_path / "wave.txt")["out"] == pytest.approx(expected, rel=1e-9)


def test_baseline_is_taken_at_99_ns(tmp_path):
    # 1 mV/ns drift before the charge, sampled every 2 ns so that 99 ns falls between samples;
    # the value at 100 ns or at the first sample would give 50 or 150 mV
    wave = pulse(0.05, 0.0, slope=1e6)
    lines = [" time            v(out)"]
    for index in range(150):
        time = 2e-9 * index
        lines.append(f" {time:.8e}  {wave(time):.8e}")
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    assert nodes.swings_of(tmp_path / "wave.txt")["out"] == pytest.approx(51.0, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time v(out)\n", "no data rows"),
    (" index v(out)\n 0 1\n 1e-9 1\n", "header must be time"),
    (" time out\n 0 1\n 1e-9 1\n", "not a node voltage"),
    (" time v(out) v(out)\n 0 1 1\n 1e-9 1 1\n", "repeats a name"),
    (" time v(out)\n 0 1\n 1e-9\n", "ragged row"),
    (" time v(out)\n 0 1\n 1e-9 one\n", "cannot parse"),
    (" time v(out)\n 2e-9 1\n 1e-9 1\n", "runs backwards"),
    (" time v(out)\n 0 1\n 1e-9 nan\n", "non-finite"),
])
def test_reader_rejects(tmp_path, text, message):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(nodes.MeasureError, match=message):
        nodes.read_waves(tmp_path / "wave.txt")


def test_short_waveforms_fail(tmp_path):
    write_waves(tmp_path / "early.txt", {"out": pulse(0.01, 0.0)}, end=90e-9)
    with pytest.raises(nodes.MeasureError, match="does not hold 9.9e-08"):
        nodes.swings_of(tmp_path / "early.txt")
    write_waves(tmp_path / "charge.txt", {"out": pulse(0.01, 0.0)}, end=100e-9)
    with pytest.raises(nodes.MeasureError, match="before the charge"):
        nodes.swings_of(tmp_path / "charge.txt")


def test_missing_wave_file(tmp_path):
    with pytest.raises(nodes.MeasureError, match="no such file"):
        nodes.swings_of(tmp_path / "absent.txt")


# swings

SMALL = {"xdut.xcsa.x": pulse(-0.013, 0.0), "xdut.d": pulse(-0.007, 0.001), "out": pulse(0.03, -0.002)}
LARGE = {"xdut.xcsa.x": pulse(-0.13, 0.0), "xdut.d": pulse(-0.075, 0.01), "out": pulse(0.45, -0.02)}


def test_swings_figures(tmp_path):
    figures = nodes.swings_figures(swings_folder(tmp_path, SMALL, LARGE))
    assert figures == pytest.approx({
        "xcsa_x_10fc_mv": -13.0, "xcsa_x_100fc_mv": -130.0, "d_10fc_mv": -7.0, "d_100fc_mv": -75.0,
        "out_10fc_mv": 30.0, "out_100fc_mv": 450.0}, rel=1e-9)


def test_swings_table_without_a_cell_record(tmp_path):
    rows = nodes.swings_table(swings_folder(tmp_path, SMALL, LARGE), tmp_path / "cells_tt.txt")
    assert rows[1].split() == ["xcsa.x", "-13.00", "-130.00", "10.00", "not", "recorded"]
    assert rows[3].split() == ["out", "30.00", "450.00", "15.00", "not", "recorded"]
    assert rows[-1].endswith("cells_tt.txt does not exist")


def test_swings_table_with_a_cell_record(tmp_path):
    record = tmp_path / "cells_tt.txt"
    record.write_text("Cell figures at tt\n$ make cells\n\n[d]\ngm_us = 800\nv2_pos_mv = 120\n"
                      "v2_neg_mv = -112.5\n\n[out]\nv2_pos_mv = 300\nv2_neg_mv = 360\n")
    rows = nodes.swings_table(swings_folder(tmp_path / "run", SMALL, LARGE), record)
    assert rows[1].split()[-2:] == ["not", "recorded"]
    assert rows[2].split() == ["d", "-7.00", "-75.00", "10.71", "112.5", "1.50"]
    assert rows[3].split() == ["out", "30.00", "450.00", "15.00", "300.0", "0.67"]


@pytest.mark.parametrize("text, message", [
    ("[d]\nv2_pos_mv = 120\n", "section \\[d\\] has no v2_neg_mv"),
    ("[d]\nv2_pos_mv = 120\nv2_neg_mv = 110\n[d]\nv2_pos_mv = 1\nv2_neg_mv = 1\n", "repeated"),
    ("[d]\nv2_pos_mv = 120\nv2_neg_mv = wide\n", "cannot parse"),
    ("[d]\nv2_pos_mv: 120\n", "unexpected line"),
])
def test_garbled_cell_record_fails(tmp_path, text, message):
    record = tmp_path / "cells_tt.txt"
    record.write_text(text)
    with pytest.raises(nodes.MeasureError, match=message):
        nodes.swings_table(swings_folder(tmp_path / "run", SMALL, LARGE), record)


def test_swings_need_the_same_nodes_at_both_charges(tmp_path):
    folder = swings_folder(tmp_path, SMALL, LARGE)
    write_waves(folder / "swings_100fc.txt", LARGE, names=["xdut.d", "xdut.xcsa.x", "out"])
    with pytest.raises(nodes.MeasureError, match="other nodes"):
        nodes.swings(folder)


# tune

SHORT = {"xdut.xcsa.x": pulse(-0.04, 0.0), "xdut.d": pulse(-0.02, 0.0), "out": pulse(0.08, -0.01)}
LONG = {"xdut.xcsa.x": pulse(-0.04, 0.0), "xdut.d": pulse(-0.022, 0.0), "out": pulse(0.084, -0.01)}


def test_tune_table(tmp_path):
    rows = nodes.tune_table(tune_folder(tmp_path, SHORT, LONG))
    assert rows[1].split() == ["25", "ns", "14.800", "25.10"]
    assert rows[2].split() == ["40", "ns", "6.250", "39.80"]
    table = {row.split()[0]: row.split()[1:] for row in rows[5:8]}
    assert table["xcsa.x"] == ["-40.00", "-40.00", "1.0000", "0.00", "0.00"]
    assert table["d"] == ["-20.00", "-22.00", "1.1000", "10.00", "10.00"]
    assert table["out"] == ["80.00", "84.00", "1.0500", "5.00", "-4.55"]


def test_tune_figures(tmp_path):
    figures = nodes.tune_figures(tune_folder(tmp_path, SHORT, LONG))
    assert figures == pytest.approx({"xcsa_x_change_pct": 0.0, "d_change_pct": 10.0,
                                     "out_change_pct": 5.0}, abs=1e-9)


@pytest.mark.parametrize("tp_short, tp_long, message", [
    (25.6, 39.8, "trim to 25 ns reached 25.6 ns"),
    (25.1, 40.9, "trim to 40 ns reached 40.9 ns"),
])
def test_tune_fails_on_a_missed_trim(tmp_path, tp_short, tp_long, message):
    with pytest.raises(nodes.MeasureError, match=message):
        nodes.tune(tune_folder(tmp_path, SHORT, LONG, tp_short, tp_long))


def test_tune_needs_each_trim_line_once(tmp_path):
    folder = tune_folder(tmp_path, SHORT, LONG)
    (folder / "run.log").write_text("itune_25ns_ua = 14.8\ntp_25ns_ns = 25\nitune_40ns_ua = 6.2\n")
    with pytest.raises(nodes.MeasureError, match="expected one tp_40ns_ns line, found 0"):
        nodes.tune(folder)


def test_tune_fails_on_a_still_node(tmp_path):
    still = dict(SHORT, out=lambda time: 0.6)
    with pytest.raises(nodes.MeasureError, match="out does not move"):
        nodes.tune(tune_folder(tmp_path, still, LONG))


# command line

def test_cli(tmp_path):
    folder = swings_folder(tmp_path, SMALL, LARGE)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["SIGNOFF_DIR"] = str(folder)
    result = run("swings", env=env)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "xcsa_x_10fc_mv = -13"

    table = run("swings", str(folder), "--table", "--cells", str(tmp_path / "none.txt"))
    assert table.returncode == 0, table.stderr
    assert table.stdout.startswith("node ")


@pytest.mark.parametrize("args", [
    ["swings", "--table"], ["tune", "--cells", "x"], ["power"], [],
])
def test_cli_usage(tmp_path, args):
    result = run(*args, str(swings_folder(tmp_path, SMALL, LARGE)))
    assert result.returncode == 2
    assert result.stdout == ""


def test_cli_fails_on_missing_runs(tmp_path):
    result = run("tune", str(tmp_path))
    assert result.returncode == 2
    assert result.stderr.startswith("nodes.py: tune: ") and "no such file" in result.stderr
