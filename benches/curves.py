#!/usr/bin/env python3
"""Datasheet curves from bench run folders: pulse, window, charge, enc and itune plots."""
import argparse
import math
import re
import sys
from pathlib import Path

import measure
import waves

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
WINDOW_TP_NS = (25, 30, 40)


class CurveError(Exception):
    pass


def read_wave(path):
    try:
        return waves.time_and_value(path)
    except waves.WaveError as error:
        raise CurveError(str(error)) from None


def read_figures(path):
    """Every value that a run printed as 'name = number' in its log, by name."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = measure.parse_number(text_value, f"{path}:{number}")
        except measure.MeasureError as error:
            raise CurveError(str(error)) from None
        figures.setdefault(name, []).append(value)
    return figures


def figure(figures, name, where):
    """The one value printed under a name; a name printed twice is ambiguous and fails."""
    if name not in figures:
        raise CurveError(f"{where}: no figure {name}")
    if len(figures[name]) != 1:
        raise CurveError(f"{where}: {name} printed {len(figures[name])} times")
    return figures[name][0]


def read_columns(path, names):
    try:
        return measure.pick_columns(measure.read_table(path), names)
    except measure.MeasureError as error:
        raise CurveError(f"{path}: {error}") from None


def axes():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axis.grid(True, linewidth=0.4)
    return figure_, axis


def stacked():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.6), dpi=100)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.4)
    return figure_, upper, lower


def save(figure_, target):
    figure_.tight_layout()
    figure_.savefig(target)


def pulse(args):
    times, values = read_wave(args.wave)
    figure_, axis = axes()
    axis.plot([t * 1e9 for t in times], [v * 1e3 for v in values], linewidth=1.2)
    axis.set_xlim(60, 1700)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("out (mV)")
    axis.set_title("30 fC at 100 ns, cal_in 0.3 V steps at 350 ns (disabled) and 750 ns (enabled)",
                   fontsize=8)
    save(figure_, args.png)


def window(args):
    run = Path(args.run)
    figures = read_figures(run / "run.log")
    figure_, axis = axes()
    rows = []
    for tp in WINDOW_TP_NS:
        times, values = read_wave(run / f"window_{tp}.txt")
        base = values[0]
        itune = figure(figures, f"itune{tp}_ua", run)
        measured = figure(figures, f"tp{tp}_ns", run)
        peak = figure(figures, f"peak{tp}_mv", run)
        axis.plot([t * 1e9 for t in times], [(v - base) * 1e3 for v in values], linewidth=1.2,
                  label=f"{measured:.1f} ns, ITUNE {itune:.2f} uA")
        rows.append((tp, itune, measured, peak))
    axis.set_xlim(80, 400)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("out above baseline (mV)")
    axis.set_title("30 fC across the tuning window", fontsize=9)
    axis.legend(fontsize=8)
    save(figure_, args.png)
    print("trimmed to  itune (uA)  tp (ns)  peak (mV)")
    for tp, itune, measured, peak in rows:
        print(f"{tp:8d} ns  {itune:10.3f}  {measured:7.2f}  {peak:9.2f}")


def charge(args):
    charges, peaks = read_columns(args.lin, ["q_fc", "peak_mv"])
    try:
        fit = measure.lin({"q_fc": charges, "peak_mv": peaks})
    except measure.MeasureError as error:
        raise CurveError(f"{args.lin}: {error}") from None
    slope = fit["gain_mv_fc"]
    points = len(charges)
    offset = sum(peaks) / points - slope * sum(charges) / points
    full_scale = offset + slope * max(charges)
    deviations = [100.0 * (p - offset - slope * q) / full_scale for q, p in zip(charges, peaks)]

    figure_, upper, lower = stacked()
    upper.plot(charges, peaks, "o-", markersize=4, linewidth=1.0)
    upper.set_ylabel("30 ns peak (mV)")
    upper.set_title(f"amplitude and nonlinearity, {fit['gain_mv_fc']:.3f} mV/fC, "
                    f"{fit['inl_pct']:.2f} % of the 100 fC amplitude", fontsize=9)
    lower.plot(charges, deviations, "o-", markersize=4, linewidth=1.0)
    lower.axhline(2, color="grey", linewidth=0.6)
    lower.axhline(-2, color="grey", linewidth=0.6)
    lower.set_xscale("log")
    lower.set_xlabel("charge (fC)")
    lower.set_ylabel("deviation (%)")
    save(figure_, args.png)
    print("charge (fC)  peak (mV)  deviation (%)")
    for q, p, d in zip(charges, peaks, deviations):
        print(f"{q:11g}  {p:9.3f}  {d:13.3f}")


def enc(args):
    rows = []
    for entry in args.runs:
        capacitance, _, folder = entry.partition("=")
        try:
            cdet_pf = float(capacitance)
        except ValueError:
            raise CurveError(f"{entry}: expected PF=FOLDER") from None
        figures = read_figures(Path(folder) / "run.log")
        rows.append((cdet_pf, figure(figures, "enc_e", folder), figure(figures, "tp_trim_ns", folder)))
    if len(rows) < 2:
        raise CurveError("at least two detector capacitances needed")
    rows.sort()
    figure_, axis = axes()
    axis.plot([r[0] for r in rows], [r[1] for r in rows], "o-", markersize=4, linewidth=1.0)
    axis.axhline(2000, color="grey", linewidth=0.6)
    axis.set_xlim(0, max(r[0] for r in rows) * 1.05)
    axis.set_ylim(0, max(2100, max(r[1] for r in rows) * 1.05))
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (e rms)")
    axis.set_title("ENC at 30 ns peaking", fontsize=9)
    save(figure_, args.png)
    print("cdet (pF)  enc (e)  tp (ns)")
    for cdet_pf, enc_e, tp in rows:
        print(f"{cdet_pf:9g}  {enc_e:7.0f}  {tp:7.2f}")


def itune(args):
    figure_, gain_axis, tp_axis = stacked()
    print("corner    itune (uA)  tp (ns)  gain (mV/fC)")
    for entry in args.runs:
        corner, _, path = entry.partition("=")
        if not corner or not path:
            raise CurveError(f"{entry}: expected CORNER=TUNE_FILE")
        columns = read_columns(path, ["itune_ua", "tp_ns", "peak_mv", "window"])
        currents, peaking, peaks, _ = zip(*sorted(zip(*columns)))
        gains = [p / 30.0 for p in peaks]
        gain_axis.plot(currents, gains, "o-", markersize=3, linewidth=1.0, label=corner)
        tp_axis.plot(currents, peaking, "o-", markersize=3, linewidth=1.0, label=corner)
        for current, tp, gain in zip(currents, peaking, gains):
            print(f"{corner:8s}  {current:10.3f}  {tp:7.2f}  {gain:12.4f}")
    tp_axis.axhspan(25, 40, color="grey", alpha=0.15)
    tp_axis.set_xscale("log")
    tp_axis.set_xticks([2.5, 5, 10, 20, 40], labels=["2.5", "5", "10", "20", "40"])
    tp_axis.minorticks_off()
    tp_axis.set_xlabel("ITUNE (uA)")
    tp_axis.set_ylabel("peaking time (ns)")
    gain_axis.set_ylabel("30 fC gain (mV/fC)")
    gain_axis.legend(fontsize=7, ncol=4)
    save(figure_, args.png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("pulse")
    command.add_argument("wave")
    command.add_argument("png")
    command.set_defaults(action=pulse)
    command = commands.add_parser("window")
    command.add_argument("run", help="window run folder")
    command.add_argument("png")
    command.set_defaults(action=window)
    command = commands.add_parser("charge")
    command.add_argument("lin", help="lin.txt of a lin run")
    command.add_argument("png")
    command.set_defaults(action=charge)
    command = commands.add_parser("enc")
    command.add_argument("png")
    command.add_argument("runs", nargs="+", help="PF=FOLDER of a noise run")
    command.set_defaults(action=enc)
    command = commands.add_parser("itune")
    command.add_argument("png")
    command.add_argument("runs", nargs="+", help="CORNER=FILE, tune.txt of a tune run")
    command.set_defaults(action=itune)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except CurveError as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
