#!/usr/bin/env python3
import math
import os
import re
import sys

NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
INDEX = re.compile(r"[0-9]+")
RULE = re.compile(r"-{3,}")

DEFAULT_FILES = {"lin": "lin.txt", "tune": "tune.txt", "settle": "settle.txt"}

TP_SHORT_NS = 25.0
TP_LONG_NS = 40.0
BASELINE_TOLERANCE_MV = 2.0
PEAK_TOLERANCE = 0.02


class MeasureError(Exception):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise MeasureError(f"{where}: non-finite value {text!r}")
    if value is None or not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: cannot parse {text!r} as a number")
    return value


def read_table(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    names = None
    columns = None
    count = 0
    # split on newlines only, because splitlines() would also break at the form feed
    for number, line in enumerate(text.split("\n"), start=1):
        where = f"{path}:{number}"
        line = line.rstrip("\r")
        fields = line.lstrip("\f").split()

        # title lines before the first header
        if names is None:
            if fields and fields[0] == "Index":
                names = fields[1:]
                if not names:
                    raise MeasureError(f"{where}: header names no columns")
                if len(set(names)) != len(names):
                    raise MeasureError(f"{where}: header repeats a column name")
                columns = {name: [] for name in names}
            elif fields and all(NUMBER.fullmatch(field) for field in fields):
                raise MeasureError(f"{where}: data row before the header")
            continue

        # page breaks and repeated headers
        if not fields or RULE.fullmatch(line.strip("\f \t")):
            continue
        if fields[0] == "Index":
            if fields[1:] != names:
                raise MeasureError(f"{where}: repeated header names other columns")
            continue

        # data rows
        if not INDEX.fullmatch(fields[0]):
            raise MeasureError(f"{where}: unexpected line {line.strip()!r}")
        if len(fields) != len(names) + 1:
            raise MeasureError(
                f"{where}: ragged row ({len(fields) - 1} values for {len(names)} columns)")
        if int(fields[0]) != count:
            raise MeasureError(f"{where}: index {fields[0]} where {count} was expected")
        for name, field in zip(names, fields[1:]):
            columns[name].append(parse_number(field, where))
        count += 1

    if names is None:
        raise MeasureError(f"{path}: no header line")
    if count == 0:
        raise MeasureError(f"{path}: no data rows")
    return columns


def pick_columns(table, names):
    for name in names:
        if name not in table:
            raise MeasureError(f"missing column {name}")
    for name in table:
        if name not in names:
            raise MeasureError(f"unknown column {name}")
    columns = [list(table[name]) for name in names]
    if len({len(column) for column in columns}) != 1:
        raise MeasureError("columns differ in length")
    for name, column in zip(names, columns):
        if not all(math.isfinite(value) for value in column):
            raise MeasureError(f"non-finite value in column {name}")
    return columns


def lin(table):
    charges, peaks = pick_columns(table, ["q_fc", "peak_mv"])
    points = len(charges)
    if points < 3:
        raise MeasureError(f"at least 3 points needed, got {points}")
    if len(set(charges)) != points:
        raise MeasureError("duplicate charge values")
    if min(charges) <= 0:
        raise MeasureError("charges must be positive")

    # least-squares line with intercept
    charge_mean = sum(charges) / points
    peak_mean = sum(peaks) / points
    sxx = sum((q - charge_mean) ** 2 for q in charges)
    sxy = sum((q - charge_mean) * (p - peak_mean) for q, p in zip(charges, peaks))
    slope = sxy / sxx
    offset = peak_mean - slope * charge_mean

    full_scale = offset + slope * max(charges)
    if full_scale <= 0:
        raise MeasureError(f"fitted amplitude at the largest charge is {full_scale:g} mV")
    worst = max(abs(p - (offset + slope * q)) for q, p in zip(charges, peaks))
    return {"gain_mv_fc": slope, "inl_pct": 100.0 * worst / full_scale}


TRIM_TOLERANCE_NS = 0.5


def tune(table):
    currents, times, peaks, flags = pick_columns(table, ["itune_ua", "tp_ns", "peak_mv", "window"])
    points = len(currents)
    if points < 2:
        raise MeasureError(f"at least 2 points needed, got {points}")
    if len(set(currents)) != points:
        raise MeasureError("duplicate tuning currents")
    if min(peaks) <= 0:
        raise MeasureError("amplitudes must be positive")
    if any(flag not in (0.0, 1.0) for flag in flags):
        raise MeasureError("window flags must be 0 or 1")

    # tp must move one way along the tuning current
    rows = sorted(zip(currents, times, peaks, flags))
    steps = [b[1] - a[1] for a, b in zip(rows, rows[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasureError("tp_ns is not strictly monotonic in itune_ua")

    # amplitudes measured across the window, whose ends are trimmed points
    window = [(tp, peak) for _, tp, peak, flag in rows if flag]
    if len(window) < 2:
        raise MeasureError(f"{len(window)} points in the window, at least 2 needed")
    shortest = min(tp for tp, _ in window)
    longest = max(tp for tp, _ in window)
    if abs(shortest - TP_SHORT_NS) > TRIM_TOLERANCE_NS or abs(longest - TP_LONG_NS) > TRIM_TOLERANCE_NS:
        raise MeasureError(
            f"window runs from {shortest:g} to {longest:g} ns, not {TP_SHORT_NS:g} to {TP_LONG_NS:g} ns "
            f"within {TRIM_TOLERANCE_NS:g} ns")
    amplitudes = [peak for _, peak in window]

    return {
        "tp_min_ns": min(times),
        "tp_max_ns": max(times),
        "gain_change_pct": 100.0 * (max(amplitudes) / min(amplitudes) - 1.0),
        "gain_window_points": len(amplitudes),
    }


def settle(table):
    times, baselines, peaks = pick_columns(table, ["t_us", "baseline_mv", "peak_mv"])
    rows = len(times)
    if rows < 3:
        raise MeasureError(f"at least 3 rows needed, got {rows}")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("t_us is not strictly increasing")
    final_baseline = baselines[-1]
    final_peak = peaks[-1]
    if final_peak == 0:
        raise MeasureError("final peak is zero")

    # walk back from the end while rows stay in band
    first = rows - 1
    while first > 0:
        baseline_error = abs(baselines[first - 1] - final_baseline)
        peak_error = abs(peaks[first - 1] - final_peak)
        if baseline_error > BASELINE_TOLERANCE_MV or peak_error > PEAK_TOLERANCE * abs(final_peak):
            break
        first -= 1
    return {"settle_us": times[first], "settle_margin_rows": rows - 1 - first}


MEASUREMENTS = {"lin": lin, "tune": tune, "settle": settle}


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.9g}"


def fail(message):
    print(f"measure.py: {message}", file=sys.stderr)
    return 2


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args or args[0] not in MEASUREMENTS or len(args) > 2:
        return fail("usage: measure.py lin|tune|settle [FILE]")
    mode = args[0]
    if len(args) == 2:
        path = args[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], DEFAULT_FILES[mode])
    else:
        return fail(f"{mode}: no FILE given and SIGNOFF_DIR is not set")

    # read errors carry the path and line, measurement errors only the path
    try:
        table = read_table(path)
    except MeasureError as error:
        return fail(f"{mode}: {error}")
    try:
        figures = MEASUREMENTS[mode](table)
    except MeasureError as error:
        return fail(f"{mode}: {path}: {error}")

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
