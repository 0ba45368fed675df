import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "model.py"

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

# a unit step through cr-(rc)^4 of equal time constants peaks at 4^4 e^-4 / 4! of the step, 4 tau on
CRRC4_PEAK = 4 ** 4 * math.exp(-4) / math.factorial(4)
CRRC4_TAU_NS = 10.0


def case(name):
    return CASES / name


@pytest.fixture(scope="session")
def harness(tmp_path_factory):
    # the build must fail here, never skip, when verilator is missing
    folder = tmp_path_factory.mktemp("model")
    try:
        return model.build_model(folder)
    except model.ModelError as error:
        pytest.fail(str(error))


def run_harness(binary, parameters, charges, *options):
    return subprocess.run([str(binary), *options, str(parameters), str(charges)],
                          capture_output=True, text=True, check=False)


def peaks(binary, parameters, charges, *options):
    done = run_harness(binary, parameters, charges, *options)
    assert done.returncode == 0, done.stderr
    return model.parse_peaks(done.stdout)


# the model's known answer

def test_crrc4_peak_and_time(harness):
    baseline, found = peaks(harness, case("model_crrc4.params"), case("model_one.charges"))
    assert baseline == 500.0
    (start, charge, amplitude, at_ns), = found
    assert (start, charge) == (100.0, 30.0)
    assert amplitude == pytest.approx(CRRC4_PEAK * 30.0, rel=0.005)
    assert at_ns - (start + 0.75) == pytest.approx(4 * CRRC4_TAU_NS, abs=0.5)


def test_second_charge_in_both_orders(harness):
    _, found = peaks(harness, case("model_crrc4.params"), case("model_two.charges"))
    assert [peak[2] for peak in found] == pytest.approx([CRRC4_PEAK * 30.0, -CRRC4_PEAK * 60.0], rel=0.005)
    _, found = peaks(harness, case("model_crrc4.params"), case("model_two_reversed.charges"))
    assert [peak[2] for peak in found] == pytest.approx([-CRRC4_PEAK * 60.0, CRRC4_PEAK * 30.0], rel=0.005)


def test_pole_zero_removes_the_undershoot(harness, tmp_path):
    text = case("model_crrc4.params").read_text()
    waves = {}
    for name, pole_zero in (("matched", "1000"), ("open", "1e12")):
        parameters = tmp_path / f"{name}.params"
        parameters.write_text(text.replace("csa_decay_ns = 1e12", "csa_decay_ns = 1000")
                              .replace("pole_zero_ns = 1e12", f"pole_zero_ns = {pole_zero}"))
        wave = tmp_path / f"{name}.txt"
        peaks(harness, parameters, case("model_one.charges"), "--wave", str(wave))
        rows = [line.split() for line in wave.read_text().split("\n")[1:] if line]
        waves[name] = min(float(row[-1]) for row in rows if float(row[0]) > 250) - 500.0
    # without the zero the tail sits near -step * tau / decay, 1 % of the 30 mV step
    assert waves["open"] == pytest.approx(-30.0 * CRRC4_TAU_NS / 1000, rel=0.3)
    assert abs(waves["matched"]) < 0.01 * abs(waves["open"])


def test_swing_limit_clips_the_output(harness, tmp_path):
    parameters = tmp_path / "clipped.params"
    parameters.write_text(case("model_crrc4.params").read_text().replace("out_high_mv = 1e6", "out_high_mv = 4"))
    _, found = peaks(harness, parameters, case("model_one.charges"))
    assert found[0][2] == pytest.approx(4.0)


@pytest.mark.parametrize("name", ["model_missing.params", "model_garbled_number.params",
                                  "model_garbled_line.params", "model_duplicate.params",
                                  "model_unknown.params", "model_empty.params", "no_such.params"])
def test_bad_parameter_file_fails(harness, name):
    done = run_harness(harness, case(name), case("model_one.charges"))
    assert done.returncode != 0
    assert "latis_model:" in done.stderr
    assert "peak" not in done.stdout


@pytest.mark.parametrize("name", ["model_backwards.charges", "model_garbled.charges", "no_such.charges"])
def test_bad_charge_file_fails(harness, name):
    done = run_harness(harness, case("model_crrc4.params"), case(name))
    assert done.returncode != 0


def test_step_too_long_for_a_time_constant_fails(harness, tmp_path):
    parameters = tmp_path / "fast.params"
    parameters.write_text(case("model_crrc4.params").read_text().replace("na1_tau_ns = 10", "na1_tau_ns = 0.02"))
    done = run_harness(harness, parameters, case("model_one.charges"))
    assert done.returncode != 0


# fits of the block runs

def pulse_input(step=0.025, count=4000):
    # a cr pulse of 7 ns, the kind of waveform a section sees in the shaper run
    return [0.0] * 40 + [math.exp(-index * step / 7.0) for index in range(count - 40)]


@pytest.mark.parametrize("gain", [2.5, -2.5])
def test_section_fit_returns_gain_and_time_constants(gain):
    step = 0.025
    inputs = pulse_input(step)
    outputs = [gain * value for value in model.section_response(inputs, 6.0, 1.2, step)]
    found, (tau, cell) = model.fit_response(lambda values, tau, cell: model.section_response(values, tau, cell, step),
                                            inputs, outputs, (4.0, 0.5), "section")
    assert found == pytest.approx(gain, rel=0.002)
    assert tau == pytest.approx(6.0, rel=0.01)
    assert cell == pytest.approx(1.2, rel=0.02)


def test_differentiator_fit_returns_gain_and_time_constants():
    step = 0.025
    inputs = [0.0] * 40 + [-36.0] * 3960
    outputs = [0.8 * value for value in model.differentiator_response(inputs, 7.0, 1.2, step)]
    gain, (tau, cell) = model.fit_response(
        lambda values, tau, cell: model.differentiator_response(values, tau, cell, step),
        inputs, outputs, (5.0, 0.5), "differentiator")
    assert gain == pytest.approx(0.8, rel=0.002)
    assert tau == pytest.approx(7.0, rel=0.01)
    assert cell == pytest.approx(1.2, rel=0.02)


def test_fit_that_explains_little_fails():
    step = 0.025
    inputs = pulse_input(step, 400)
    outputs = [math.sin(index / 3.0) for index in range(400)]
    with pytest.raises(model.ModelError):
        model.fit_response(lambda values, tau: model.pole_response(values, tau, step), inputs, outputs, (1.0,), "pole")


def test_window_peaks_in_both_orders():
    time = [float(index) for index in range(300)]
    wave = [10.0] * 300
    wave[40], wave[60], wave[150], wave[170] = 15.0, 9.0, 4.0, 11.0
    assert model.window_peaks(time, wave, 10.0, [20.0, 120.0], [1, -1]) == [5.0, -6.0]
    assert model.window_peaks(time, wave, 10.0, [20.0, 120.0], [-1, 1]) == [-1.0, 1.0]


def test_swing_limits_need_both_directions():
    assert model.swing_limits([0.2, 0.5, 0.9], 0.5, "n4") == pytest.approx((-0.3, 0.4))
    with pytest.raises(model.ModelError):
        model.swing_limits([0.5, 0.6, 0.9], 0.5, "n4")


def test_linearity_table_known_line():
    amplitudes = [(q, 1.0 + 3.0 * q) for q in (-100, -50, -10, 10, 50, 100)] + [(200, 500.0)]
    slope, offset, rows = model.linearity_table(amplitudes, line_fc=100)
    assert (slope, offset) == pytest.approx((3.0, 1.0))
    assert rows[-1][2] == pytest.approx(500.0 - 601.0)
    assert rows[-1][3] == pytest.approx(100.0 * -101.0 / 601.0)
    assert all(abs(row[2]) < 1e-9 for row in rows[:-1])


# parsers

def test_parse_peaks():
    baseline, found = model.parse_peaks(case("model_peaks.txt").read_text())
    assert baseline == 500.0
    assert found == [(100.0, 30.0, 5.861, 140.76), (600.0, -60.0, -11.722, 640.76)]


@pytest.mark.parametrize("name", ["model_peaks_garbled.txt", "model_peaks_out_of_order.txt", "model_empty.params"])
def test_parse_peaks_rejects_bad_output(name):
    with pytest.raises((model.ModelError, model.WaveError)):
        model.parse_peaks(case(name).read_text())


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                          env=env, check=False)
    assert done.returncode == 1
    assert "not run by signoff" in done.stderr


# decks and ngspice

@pytest.mark.parametrize("name", ["csa", "shaper", "limits", "follower", "channel"])
def test_decks_keep_a_title_line(name):
    first = (ROOT / "benches" / f"model_{name}.sp").read_text().split("\n")[0]
    assert first.startswith("latis model, ")


def test_deck_filled_in_full():
    text = model.channel_deck(Path("/pdk/header.spice"), Path("/run/cells.spice"), 100)
    assert "$" not in text
    assert ".include /pdk/header.spice\n.include /run/cells.spice\n" in text
    assert "alterparam qin = 1e-13" in text


def test_deck_with_a_name_left_out_fails():
    with pytest.raises(model.ModelError, match="deck names"):
        model.fill_deck("channel", header="h", netlist="n", charge=1e-15, charge_start=2e-8, end=1.3e-7)


def test_includes_found_under_a_root_with_capitals(tmp_path, monkeypatch):
    # ngspice lowercases a sourcepath, so a clone in such a folder once lost spice/diff.spice
    root = tmp_path / "LatisClone"
    shutil.copytree(ROOT / "spice", root / "spice")
    (root / "benches").mkdir()
    monkeypatch.setattr(model, "ROOT", root)
    folder = tmp_path / "Runs" / "TT"
    folder.mkdir(parents=True)
    model.spice_setup(folder)
    model.run_spice(folder, "includes", "latis model, includes from a clone with capitals\n"
                    ".include spice/latis.spice\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
                    ".control\nset wr_singlescale\nset wr_vecnames\ndc v1 0 2 1\n"
                    "wrdata divider.txt v(b)\n.endc\n.end\n", ["divider.txt"])
    assert model.read_waves(folder / "divider.txt")["v(b)"] == pytest.approx([0.0, 0.75, 1.5])
    with pytest.raises(model.ModelError, match="ngspice missing"):
        model.run_spice(folder, "missing", "latis model, an include that is not there\n"
                        ".include spice/no_such.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n", [])


# compression

def test_section_settles_where_its_cells_balance():
    step = 0.025
    out = model.section_response([100.0] * 4000, 5.0, 0.5, step, scale=100.0, gain=0.5)
    assert out[-1] == pytest.approx(50.0 * math.tanh(1.0), rel=1e-3)
    out = model.section_response([100.0] * 4000, 5.0, 0.5, step, scale=100.0, gain=0.5, load=200.0)
    assert out[-1] == pytest.approx(200.0 * math.atanh(0.25 * math.tanh(1.0)), rel=1e-3)
    linear = model.section_response([100.0] * 4000, 5.0, 0.5, step, gain=-0.5)
    assert linear[-1] == pytest.approx(-50.0, rel=1e-3)


def test_scales_from_a_large_pulse():
    step = 0.025
    inputs = [100.0 * value for value in pulse_input(step, 2000)]
    outputs = model.section_response(inputs, 6.0, 1.2, step, scale=150.0, gain=-2.0, load=400.0)
    scale, load = model.fit_scales(inputs, outputs, -2.0, 6.0, 1.2, step, "na1")
    assert scale == pytest.approx(150.0, rel=0.02)
    assert load == pytest.approx(400.0, rel=0.05)


def test_small_pulse_refitted_through_the_cells():
    step = 0.025
    inputs = [30.0 * value for value in pulse_input(step, 2000)]
    outputs = model.section_response(inputs, 6.0, 1.2, step, scale=150.0, gain=1.5, load=300.0)
    gain, tau, cell = model.fit_compressed(inputs, outputs, 1.4, 5.5, 1.0, 150.0, 300.0, step, "n2")
    assert (gain, tau, cell) == pytest.approx((1.5, 6.0, 1.2), rel=0.01)


def test_cells_compress_the_model_output(harness, tmp_path):
    text = case("model_crrc4.params").read_text()
    parameters = tmp_path / "compressed.params"
    parameters.write_text(text.replace("_scale_mv = 1e9", "_scale_mv = 10"))
    _, found = peaks(harness, parameters, case("model_one.charges"))
    assert 0.5 * CRRC4_PEAK * 30.0 < found[0][2] < 0.97 * CRRC4_PEAK * 30.0
