import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
SCRIPT = ROOT / "benches" / "crossings.py"

sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

CONFIG = str(CASES / "config.toml")
LIMITS = str(CASES / "limits.toml")


def record(*logs, limits=LIMITS, config=CONFIG, corner="ss_cold_bcs"):
    return crossings.record(config, limits, corner, [str(CASES / log) for log in logs])


def verdicts(lines):
    rows = {}
    for line in lines:
        fields = line.split("  ")
        fields = [field.strip() for field in fields if field.strip()]
        if len(fields) == 5 and fields[0] != "row":
            rows[fields[0]] = (fields[2], fields[4])
    return rows


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          cwd=ROOT, check=False)


def test_rows_met():
    lines, complete = record("lin_met.log", "stb.log")
    assert complete
    assert lines[0] == f"corner ss_cold_bcs: ss, 1.08 V, -20 C, res bcs, cap bcs, hbt bcs ({CONFIG})"
    assert verdicts(lines) == {"gain": ("3.1", "met"), "inl": ("1.5", "met")}
    assert "no locked row reads this bench" in lines
    assert lines[-1] == "summary: 2 rows met, 0 missed, 0 runs or figures missing"


def test_missed_rows_are_a_record_not_a_failure():
    lines, complete = record("lin_missed.log")
    assert complete
    assert verdicts(lines) == {"gain": ("2.4", "missed"), "inl": ("2.5", "missed")}


@pytest.mark.parametrize("log", ["pulse_range.log", "pulse_reversed.log"])
def test_a_range_is_held_by_its_worse_end(log):
    # 70 to 90 mV misses a 75 mV minimum, and 0.9 to 1.2 misses a 1.15 maximum
    lines, complete = record(log)
    assert complete
    rows = verdicts(lines)
    assert rows["function"] == ("70 to 90", "missed")
    assert rows["band"] == ("0.9 to 1.2", "missed")
    assert rows["gain_sigma"][1].startswith("not judged, the row is a statistic over 30")


def test_rows_for_other_corners_and_stretch_rows():
    lines, _ = record("noise_stretch.log")
    assert verdicts(lines) == {"enc_stretch": ("1500", "missed, stretch")}
    lines, _ = crossings.record(CONFIG, LIMITS, "ss_cold_bcs", [str(CASES / "lin_met.log")])
    assert "power" not in verdicts(lines)


def test_a_run_without_figures_fails_the_record():
    lines, complete = record("lin_met.log", "pulse_failed.log")
    assert not complete
    assert "failed: the run printed no figure" in lines
    assert "exit 1" in lines
    assert lines[-1] == "summary: 2 rows met, 0 missed, 1 runs or figures missing"


def test_a_missing_row_figure_fails_the_record():
    lines, complete = record("lin_no_inl.log")
    assert not complete
    assert verdicts(lines)["inl"] == ("-", "no figure")


def test_locked_limits_are_read():
    # the locked gain and nonlinearity limits are 2.5 mV/fC and 2 %
    limits = str(ROOT / "signoff" / "latis.limits.toml")
    config = str(ROOT / "benches" / "crossings.toml")
    met, _ = record("lin_met.log", limits=limits, config=config)
    missed, _ = record("lin_missed.log", limits=limits, config=config)
    assert verdicts(met) == {"gain": ("3.1", "met"), "inl": ("1.5", "met")}
    assert verdicts(missed) == {"gain": ("2.4", "missed"), "inl": ("2.5", "missed")}
    assert "at least 2.5 mV/fC" in "\n".join(met)
    assert met[0].startswith("corner ss_cold_bcs: ss, 1.08 V, -20 C, res bcs, cap bcs, hbt bcs")


@pytest.mark.parametrize("log, message", [
    ("no_command.log", "first line is not the command"),
    ("other_corner.log", "another corner"),
    ("no_exit.log", "last line is not the exit status"),
    ("absent.log", "no such file"),
])
def test_garbled_logs(log, message):
    with pytest.raises(crossings.RecordError, match=message):
        record(log)


def test_unknown_corner_and_limits():
    with pytest.raises(crossings.RecordError, match="0 corners named ff_cold_wcs"):
        record("lin_met.log", corner="ff_cold_wcs")
    with pytest.raises(crossings.RecordError, match="no such file"):
        record("lin_met.log", limits=str(CASES / "absent.toml"))
    with pytest.raises(crossings.RecordError, match="no rows"):
        record("lin_met.log", limits=CONFIG)


def test_cli_exit_status():
    met = run(CONFIG, LIMITS, "ss_cold_bcs", str(CASES / "lin_met.log"))
    assert met.returncode == 0 and met.stdout.startswith("corner ss_cold_bcs")
    failed = run(CONFIG, LIMITS, "ss_cold_bcs", str(CASES / "pulse_failed.log"))
    assert failed.returncode == 1
    assert "failed: the run printed no figure" in failed.stdout
    garbled = run(CONFIG, LIMITS, "ss_cold_bcs", str(CASES / "no_exit.log"))
    assert garbled.returncode == 2 and garbled.stdout == ""
    assert run(CONFIG, LIMITS).returncode == 2
