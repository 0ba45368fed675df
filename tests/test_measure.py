import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
SCRIPT = ROOT / "benches" / "measure.py"

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# the lin cases are 4 + 2.5 q plus residuals (5, -8, 3, 5, -8, 3) mV, which are
# orthogonal to the line, so the fit returns exactly that line
LIN_GAIN = 2.5
LIN_INL = 100.0 * 8.0 / 254.0

# the tune cases hold 104 and 96 mV as the extremes of the window, and 70 and 50 mV at the ends of
# the itune range, outside it
TUNE_GAIN = 100.0 * (104.0 / 96.0 - 1.0)


def case(name):
    return str(CASES / name)


def run(*args, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *args],
        capture_output=True, text=True, cwd=ROOT, env=env, check=False)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.split(" ")
        assert equals == "="
        figures[name] = float(value)
    return figures


def environment(**changes):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(changes)
    return env


# reader

def test_read_sample_with_page_break():
    table = measure.read_table(FIXTURES / "ngspice_print_sample.txt")
    assert list(table) == ["q_fc", "peak_mv"]
    assert table["q_fc"] == [float(index) for index in range(70)]
    assert table["peak_mv"] == [2.5 * index for index in range(70)]


def test_read_blank_line_pages():
    assert measure.read_table(case("lin_blank_pages.txt")) == measure.read_table(case("lin_rising.txt"))


def test_read_form_feed_pages():
    table = measure.read_table(case("settle_pages.txt"))
    assert table["t_us"] == [float(t) for t in range(1, 61)]
    assert table["peak_mv"][56] == 88.0


@pytest.mark.parametrize("name, message", [
    ("lin_empty.txt", "empty file"),
    ("lin_title_only.txt", "no header"),
    ("lin_scalar.txt", "no header"),
    ("lin_no_header.txt", "data row before the header"),
    ("lin_header_only.txt", "no data rows"),
    ("lin_header_changed.txt", "other columns"),
    ("lin_bad_number.txt", "cannot parse"),
    ("lin_nan.txt", "non-finite"),
    ("lin_ragged.txt", "ragged row"),
    ("lin_index_gap.txt", "index 4 where 3"),
    ("lin_stray_text.txt", "unexpected line"),
])
def test_read_rejects(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(case(name))


def test_read_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")


def test_read_rejects_overflow(tmp_path):
    text = Path(case("lin_rising.txt")).read_text().replace("2.5700000000e+02", "2.57e+400")
    path = tmp_path / "overflow.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.read_table(path)


# lin

@pytest.mark.parametrize("name", [
    "lin_rising.txt", "lin_falling.txt", "lin_shuffled.txt", "lin_mirror.txt", "lin_blank_pages.txt",
])
def test_lin_known_line(name):
    figures = measure.lin(measure.read_table(case(name)))
    assert list(figures) == ["gain_mv_fc", "inl_pct"]
    assert figures["gain_mv_fc"] == pytest.approx(LIN_GAIN, rel=1e-9)
    assert figures["inl_pct"] == pytest.approx(LIN_INL, rel=1e-9)


def test_lin_full_scale_is_the_fitted_amplitude():
    # fit is 80/37 q - 20/3 with 209.550 mV at 100 fC and a worst residual of -550/111 mV at 10 fC
    figures = measure.lin({"q_fc": [100.0, 10.0, 1.0], "peak_mv": [210.0, 10.0, 0.0]})
    assert figures["gain_mv_fc"] == pytest.approx(80.0 / 37.0, rel=1e-12)
    assert figures["inl_pct"] == pytest.approx(100.0 * 550.0 / 23260.0, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("lin_two_points.txt", "at least 3 points"),
    ("lin_duplicate_charge.txt", "duplicate charge"),
    ("lin_zero_charge.txt", "positive"),
    ("lin_negative_fit.txt", "fitted amplitude"),
    ("lin_missing_column.txt", "missing column peak_mv"),
    ("lin_unknown_column.txt", "unknown column time"),
])
def test_lin_rejects(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.lin(measure.read_table(case(name)))


# tune

@pytest.mark.parametrize("name", [
    "tune_falling.txt", "tune_reversed.txt", "tune_rising.txt", "tune_shuffled.txt",
])
def test_tune_known_window(name):
    figures = measure.tune(measure.read_table(case(name)))
    assert list(figures) == ["tp_min_ns", "tp_max_ns", "gain_change_pct", "gain_window_points"]
    assert figures["tp_min_ns"] == 18.0
    assert figures["tp_max_ns"] == 60.0
    assert figures["gain_change_pct"] == pytest.approx(TUNE_GAIN, rel=1e-9)
    assert figures["gain_window_points"] == 4


@pytest.mark.parametrize("name, message", [
    ("tune_single_row.txt", "at least 2 points"),
    ("tune_duplicate_current.txt", "duplicate tuning"),
    ("tune_not_monotonic.txt", "not strictly monotonic"),
    ("tune_zero_amplitude.txt", "positive"),
    ("tune_one_in_window.txt", "1 points in the window"),
    ("tune_none_in_window.txt", "0 points in the window"),
    ("tune_missing_column.txt", "missing column peak_mv"),
    ("tune_short_end_missed.txt", "window runs from 26 to 40.1 ns"),
    ("tune_long_end_missed.txt", "window runs from 24.9 to 38.5 ns"),
    ("tune_bad_flag.txt", "window flags"),
])
def test_tune_rejects(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.tune(measure.read_table(case(name)))


# settle

@pytest.mark.parametrize("name, settle_us, margin", [
    ("settle_baseline.txt", 35.0, 3),
    ("settle_peak.txt", 8.0, 4),
    ("settle_negative.txt", 8.0, 4),
    ("settle_edge.txt", 2.0, 2),
    ("settle_never.txt", 40.0, 0),
    ("settle_pages.txt", 58.0, 2),
])
def test_settle_known_record(name, settle_us, margin):
    figures = measure.settle(measure.read_table(case(name)))
    assert list(figures) == ["settle_us", "settle_margin_rows"]
    assert figures["settle_us"] == settle_us
    assert figures["settle_margin_rows"] == margin


@pytest.mark.parametrize("name, message", [
    ("settle_two_rows.txt", "at least 3 rows"),
    ("settle_unordered.txt", "not strictly increasing"),
    ("settle_repeated_time.txt", "not strictly increasing"),
    ("settle_zero_peak.txt", "final peak is zero"),
    ("settle_missing_column.txt", "missing column baseline_mv"),
])
def test_settle_rejects(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.settle(measure.read_table(case(name)))


def test_measurements_reject_hand_built_tables():
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.settle({"t_us": [1.0, 2.0, 3.0], "baseline_mv": [1.0, 2.0], "peak_mv": [1.0, 2.0, 3.0]})
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.lin({"q_fc": [1.0, 2.0, 3.0], "peak_mv": [1.0, float("nan"), 3.0]})


# command line

@pytest.mark.parametrize("mode, name, expected", [
    ("lin", "lin_falling.txt", {"gain_mv_fc": LIN_GAIN, "inl_pct": LIN_INL}),
    ("tune", "tune_shuffled.txt",
     {"tp_min_ns": 18.0, "tp_max_ns": 60.0, "gain_change_pct": TUNE_GAIN, "gain_window_points": 4}),
    ("settle", "settle_baseline.txt", {"settle_us": 35.0, "settle_margin_rows": 3}),
])
def test_cli_prints_figures(mode, name, expected, tmp_path):
    result = run(mode, case(name))
    assert result.returncode == 0
    assert result.stderr == ""
    figures = parse_figures(result.stdout)
    assert list(figures) == list(expected)
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, rel=1e-8)

    # default file in the run folder
    shutil.copy(case(name), tmp_path / f"{mode}.txt")
    default = run(mode, env=environment(SIGNOFF_DIR=str(tmp_path)))
    assert default.returncode == 0
    assert default.stdout == result.stdout


ERROR_CASES = [
    ("lin", "lin_empty.txt"), ("lin", "lin_title_only.txt"), ("lin", "lin_scalar.txt"),
    ("lin", "lin_no_header.txt"), ("lin", "lin_header_only.txt"), ("lin", "lin_header_changed.txt"),
    ("lin", "lin_bad_number.txt"), ("lin", "lin_nan.txt"), ("lin", "lin_ragged.txt"),
    ("lin", "lin_index_gap.txt"), ("lin", "lin_stray_text.txt"), ("lin", "lin_two_points.txt"),
    ("lin", "lin_duplicate_charge.txt"), ("lin", "lin_zero_charge.txt"), ("lin", "lin_negative_fit.txt"),
    ("lin", "lin_missing_column.txt"), ("lin", "lin_unknown_column.txt"),
    ("lin", "tune_falling.txt"),
    ("tune", "tune_single_row.txt"), ("tune", "tune_duplicate_current.txt"),
    ("tune", "tune_not_monotonic.txt"), ("tune", "tune_zero_amplitude.txt"),
    ("tune", "tune_one_in_window.txt"), ("tune", "tune_none_in_window.txt"),
    ("tune", "tune_missing_column.txt"), ("tune", "lin_rising.txt"),
    ("settle", "settle_two_rows.txt"), ("settle", "settle_unordered.txt"),
    ("settle", "settle_repeated_time.txt"), ("settle", "settle_zero_peak.txt"),
    ("settle", "settle_missing_column.txt"), ("settle", "tune_falling.txt"),
]


def assert_failed(result):
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("measure.py: ")


@pytest.mark.parametrize("mode, name", ERROR_CASES)
def test_cli_rejects(mode, name):
    assert_failed(run(mode, case(name)))


def test_cli_missing_file(tmp_path):
    assert_failed(run("lin", str(tmp_path / "absent.txt")))
    assert_failed(run("settle", env=environment(SIGNOFF_DIR=str(tmp_path))))


def test_cli_needs_a_file_or_run_folder():
    assert_failed(run("tune", env=environment()))
    assert_failed(run("tune", env=environment(SIGNOFF_DIR="")))


@pytest.mark.parametrize("args", [[], ["noise"], ["lin", case("lin_rising.txt"), "extra"]])
def test_cli_usage(args):
    assert_failed(run(*args))


def test_main_returns_status(capsys):
    assert measure.main(["settle", case("settle_never.txt")]) == 0
    assert capsys.readouterr().out == "settle_us = 40\nsettle_margin_rows = 0\n"
    assert measure.main(["settle", case("settle_zero_peak.txt")]) == 2
    assert capsys.readouterr().out == ""
