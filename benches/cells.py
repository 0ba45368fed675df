#!/usr/bin/env python3
"""Figures of one transconductor cell from the files that its run writes in its folder.

transfer.txt (vin, iout), outcond.txt (vout, iout) and noise.txt (frequency, inoise) are ngspice
print tables, and run.log carries the lines itail, temp_c and vout_op. The output current is
positive out of the cell, so a cell with its inputs the right way round has a positive gm.
"""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, parse_number, pick_columns, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
GM_WINDOW_V = 2e-3
GO_WINDOW_V = 10e-3
FIT_POINTS = 5
KNEE_STEP = 0.1
DEPARTURE = 0.02
NOISE_HZ = 1e6
LOG_NAMES = ("itail", "temp_c", "vout_op")


def table(folder, name, columns):
    path = Path(folder) / name
    try:
        return pick_columns(read_table(path), list(columns))
    except MeasureError as error:
        message = str(error)
        raise MeasureError(message if message.startswith(str(path)) else f"{path}: {message}") from None


def read_log(folder):
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    values = {}
    for name in LOG_NAMES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{path}: expected one {name} line, found {len(found)}")
        values[name] = parse_number(found[0], f"{path}: {name}")
    if values["itail"] <= 0:
        raise MeasureError(f"{path}: itail must be positive, got {values['itail']:g}")
    return values


def local_fit(x, y, center, half_width, what):
    # least-squares parabola about the centre, so that curvature and an uneven spread of points
    # around it leave the slope unbiased
    edge = half_width * (1 + 1e-9)
    points = [((a - center) / half_width, b) for a, b in zip(x, y) if abs(a - center) <= edge]
    if len(points) < FIT_POINTS:
        raise MeasureError(f"{what}: {len(points)} points within {half_width * 1e3:g} mV of "
                           f"{center:g} V, at least {FIT_POINTS} needed")
    sums = [sum(a ** power for a, _ in points) for power in range(5)]
    moments = [sum(b * a ** power for a, b in points) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]
    solution = solve3(matrix, moments)
    if solution is None:
        raise MeasureError(f"{what}: repeated sweep values")
    return solution[1] / half_width, solution[0]


def solve3(matrix, right):
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = determinant(matrix)
    scale = max(abs(value) for row in matrix for value in row) ** 3
    if scale == 0 or abs(whole) <= 1e-12 * scale:
        return None
    solution = []
    for column in range(3):
        replaced = [[right[row] if index == column else matrix[row][index] for index in range(3)]
                    for row in range(3)]
        solution.append(determinant(replaced) / whole)
    return solution


def sorted_sweep(x, y, what):
    rows = sorted(zip(x, y))
    if any(b[0] == a[0] for a, b in zip(rows, rows[1:])):
        raise MeasureError(f"{what}: repeated sweep values")
    return rows


def departure(rows, gm, i0, side):
    # walk out from the edge of the gm fit until iout - i0 leaves gm vin by more than 2 %, then
    # interpolate; inside the fit the line is the data's own, and a sweep point at a rounding
    # residue of zero would give a ratio of two residues
    points = sorted((row for row in rows if side * row[0] > GM_WINDOW_V), key=lambda row: abs(row[0]))
    where = "positive" if side > 0 else "negative"
    if not points:
        raise MeasureError(f"transfer: the sweep has no {where} vin beyond {GM_WINDOW_V * 1e3:g} mV")
    previous = None
    for vin, iout in points:
        error = abs((iout - i0) - gm * vin) / abs(gm * vin)
        if error > DEPARTURE:
            if previous is None:
                raise MeasureError(f"transfer: already {100 * error:.3g} % off at the first {where} "
                                   f"point, {vin * 1e3:g} mV; the sweep is too coarse")
            share = (DEPARTURE - previous[2]) / (error - previous[2])
            v2 = previous[0] + share * (vin - previous[0])
            current = previous[1] + share * (iout - previous[1])
            if abs(vin - previous[0]) > KNEE_STEP * abs(v2):
                raise MeasureError(f"transfer: the sweep steps {abs(vin - previous[0]) * 1e3:g} mV at the "
                                   f"{where} 2 % point, {abs(v2) * 1e3:.3g} mV; the sweep is too coarse")
            return abs(v2), abs(current - i0)
        previous = (vin, iout, error)
    raise MeasureError(f"transfer: within 2 % of gm vin up to {abs(points[-1][0]) * 1e3:g} mV on the "
                       f"{where} side; widen the sweep")


def noise_at(frequency, density, target):
    rows = sorted_sweep(frequency, density, "noise")
    if rows[0][0] <= 0 or any(value <= 0 for _, value in rows):
        raise MeasureError("noise: frequencies and densities must be positive")
    for (f0, n0), (f1, n1) in zip(rows, rows[1:]):
        if f0 <= target <= f1:
            share = math.log(target / f0) / math.log(f1 / f0)
            return math.exp(math.log(n0) + share * math.log(n1 / n0))
    if len(rows) == 1 and rows[0][0] == target:
        return rows[0][1]
    raise MeasureError(f"noise: {rows[0][0]:g} to {rows[-1][0]:g} Hz does not hold {target:g} Hz")


def cell(folder):
    log = read_log(folder)
    vin, iout = table(folder, "transfer.txt", ("vin", "iout"))
    vout, iout_out = table(folder, "outcond.txt", ("vout", "iout"))
    frequency, inoise = table(folder, "noise.txt", ("frequency", "inoise"))

    # small signal
    rows = sorted_sweep(vin, iout, "transfer")
    gm, i0 = local_fit(vin, iout, 0.0, GM_WINDOW_V, "transfer")
    if gm <= 0:
        raise MeasureError(f"transfer: gm is {gm:g} S; vin or iout has the wrong sign")
    sorted_sweep(vout, iout_out, "outcond")
    slope, _ = local_fit(vout, iout_out, log["vout_op"], GO_WINDOW_V, "outcond")
    density = noise_at(frequency, inoise, NOISE_HZ)
    kelvin = log["temp_c"] + 273.15
    if kelvin <= 0:
        raise MeasureError(f"run.log: temp_c {log['temp_c']:g} is below absolute zero")

    # large signal
    v2_pos, current_pos = departure(rows, gm, i0, +1)
    v2_neg, current_neg = departure(rows, gm, i0, -1)

    return {
        "gm_us": gm * 1e6,
        "go_pct": 100.0 * -slope / gm,
        "nef_1mhz": density ** 2 / (4 * BOLTZMANN * kelvin * gm),
        "v2_pos_mv": v2_pos * 1e3,
        "v2_neg_mv": v2_neg * 1e3,
        "share_pos": current_pos / log["itail"],
        "share_neg": current_neg / log["itail"],
    }


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1:
        print("usage: cells.py [FOLDER]", file=sys.stderr)
        return 2
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cells.py: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = cell(folder)
    except MeasureError as error:
        print(f"cells.py: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
