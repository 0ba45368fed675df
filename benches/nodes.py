#!/usr/bin/env python3
"""Node swings of the channel from the waveforms that the record benches write.

A swing is the extreme of a node after the charge minus its baseline, signed, so a falling node
has a negative swing.
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from measure import MeasureError, parse_number  # noqa: E402

BASELINE_S = 99e-9
CHARGE_S = 100e-9
SWING_CHARGES_FC = (10, 100)
TUNE_ENDS_NS = (25, 40)
TRIM_TOLERANCE = 0.02
HELD_TO = "2 % point held to"
PREFIX = "xdut."

WAVE = re.compile(r"v\(([^()\s]+)\)")


def read_waves(path):
    try:
        columns = waves.read_waves(path, rising=True)
    except waves.WaveError as error:
        raise MeasureError(str(error)) from None

    # node voltages against time
    names = list(columns)
    if names[0] != "time":
        raise MeasureError(f"{path}: header must be time and node columns")
    nodes = {}
    for name in names[1:]:
        match = WAVE.fullmatch(name)
        if not match:
            raise MeasureError(f"{path}: column {name!r} is not a node voltage")
        nodes[match.group(1)] = columns[name]
    if len(nodes) != len(names) - 1:
        raise MeasureError(f"{path}: header repeats a node")
    return columns["time"], nodes


def value_at(time, values, when):
    for index in range(1, len(time)):
        if time[index - 1] <= when <= time[index]:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            share = (when - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"waveform from {time[0]:g} to {time[-1]:g} s does not hold {when:g} s")


def swing(time, values):
    baseline = value_at(time, values, BASELINE_S)
    after = [value for moment, value in zip(time, values) if moment >= CHARGE_S]
    if len(after) < 2:
        raise MeasureError(f"waveform ends at {time[-1]:g} s, before the charge")
    high = max(after) - baseline
    low = min(after) - baseline
    return high if abs(high) >= abs(low) else low


def swings_of(path):
    time, waves = read_waves(path)
    return {node: swing(time, values) * 1e3 for node, values in waves.items()}


def label(node):
    return node[len(PREFIX):] if node.startswith(PREFIX) else node


def figure_name(text):
    return re.sub(r"[^0-9a-zA-Z]+", "_", text).strip("_")


def same_nodes(results, names):
    first = list(results[0])
    for other, name in zip(results[1:], names[1:]):
        if list(other) != first:
            raise MeasureError(f"{name} saves other nodes than {names[0]}")
    return first


def read_figures(run_log, names):
    try:
        text = Path(run_log).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{run_log}: no such file") from None
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{run_log}: expected one {name} line, found {len(found)}")
        figures[name] = parse_number(found[0], f"{run_log}: {name}")
    return figures


def read_cell_record(path):
    # sections [NODE] of name = number lines; lines before the first section are free text
    sections = {}
    current = None
    lines = Path(path).read_text(encoding="utf-8", errors="replace").split("\n")
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        header = re.fullmatch(r"\[([^\[\]\s]+)\]", text)
        if header:
            current = header.group(1)
            if current in sections:
                raise MeasureError(f"{path}:{number}: section [{current}] repeated")
            sections[current] = {}
        elif current is not None and text:
            match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", text)
            if not match:
                raise MeasureError(f"{path}:{number}: unexpected line {text!r}")
            sections[current][match.group(1)] = parse_number(match.group(2), f"{path}:{number}")
    held = {}
    for node, figures in sections.items():
        missing = [name for name in ("v2_pos_mv", "v2_neg_mv") if name not in figures]
        if missing:
            raise MeasureError(f"{path}: section [{node}] has no {' or '.join(missing)}")
        held[node] = min(abs(figures["v2_pos_mv"]), abs(figures["v2_neg_mv"]))
    return held


def swings(folder):
    names = [f"swings_{charge}fc.txt" for charge in SWING_CHARGES_FC]
    results = [swings_of(Path(folder) / name) for name in names]
    return same_nodes(results, names), results


def swings_figures(folder):
    nodes, results = swings(folder)
    figures = {}
    for node in nodes:
        for charge, result in zip(SWING_CHARGES_FC, results):
            figures[f"{figure_name(label(node))}_{charge}fc_mv"] = result[node]
    return figures


def swings_table(folder, cell_record):
    nodes, (small, large) = swings(folder)
    held = read_cell_record(cell_record) if Path(cell_record).is_file() else {}
    rows = [f"{'node':<10} {'10 fC (mV)':>11} {'100 fC (mV)':>12} {'100/10':>7}  "
            f"{HELD_TO + ' (mV)':<24} {'held/swing':>10}"]
    for node in nodes:
        name = label(node)
        ratio = f"{large[node] / small[node]:7.2f}" if small[node] else f"{'-':>7}"
        if name in held:
            margin = f"{held[name] / abs(large[node]):10.2f}" if large[node] else f"{'-':>10}"
            limit = f"{held[name]:<24.1f} {margin}"
        else:
            limit = "not recorded"
        rows.append(f"{name:<10} {small[node]:11.2f} {large[node]:12.2f} {ratio}  {limit}".rstrip())
    rows.append("")
    if Path(cell_record).is_file():
        rows.append(f"{HELD_TO}: the smaller side of the cell that senses the node, from {cell_record}")
    else:
        rows.append(f"{HELD_TO}: not recorded, {cell_record} does not exist")
    return rows


def tune(folder):
    names = [f"tune_nodes_{end}ns.txt" for end in TUNE_ENDS_NS]
    results = [swings_of(Path(folder) / name) for name in names]
    nodes = same_nodes(results, names)
    trims = read_figures(Path(folder) / "run.log",
                         [f"{kind}_{end}ns_{unit}" for end in TUNE_ENDS_NS
                          for kind, unit in (("itune", "ua"), ("tp", "ns"))])
    for end in TUNE_ENDS_NS:
        reached = trims[f"tp_{end}ns_ns"]
        if abs(reached - end) > TRIM_TOLERANCE * end:
            raise MeasureError(f"trim to {end} ns reached {reached:g} ns")
    for node in nodes:
        if results[0][node] == 0:
            raise MeasureError(f"{label(node)} does not move at {TUNE_ENDS_NS[0]} ns")
    return nodes, results, trims


def tune_figures(folder):
    nodes, (short, long), _ = tune(folder)
    figures = {}
    for node in nodes:
        name = figure_name(label(node))
        figures[f"{name}_change_pct"] = 100.0 * (long[node] / short[node] - 1.0)
    return figures


def tune_table(folder):
    nodes, (short, long), trims = tune(folder)
    first, last = TUNE_ENDS_NS
    rows = [f"{'end':<6} {'itune (uA)':>10} {'tp (ns)':>8}"]
    for end in TUNE_ENDS_NS:
        rows.append(f"{f'{end} ns':<6} {trims[f'itune_{end}ns_ua']:10.3f} {trims[f'tp_{end}ns_ns']:8.2f}")
    rows.append("")
    rows.append(f"{'node':<10} {f'{first} ns (mV)':>11} {f'{last} ns (mV)':>11} {f'{last}/{first}':>7} "
                f"{'change (%)':>10} {'stage (%)':>10}")
    previous = None
    for node in nodes:
        ratio = long[node] / short[node]
        stage = ratio / previous if previous is not None else ratio
        rows.append(f"{label(node):<10} {short[node]:11.2f} {long[node]:11.2f} {ratio:7.4f} "
                    f"{100 * (ratio - 1):10.2f} {100 * (stage - 1):10.2f}")
        previous = ratio
    rows.append("")
    rows.append("stage: change of the node's ratio over the ratio of the node before it. An inner node's")
    rows.append("peak also moves with the pulse shape wherever a pole does not scale with itune (the CSA")
    rows.append("rise, the Cd driver), so a stage figure points at a section rather than giving its gain.")
    return rows


def format_value(value):
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nodes.py")
    parser.add_argument("mode", choices=["swings", "tune"])
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--table", action="store_true")
    parser.add_argument("--cells")
    try:
        args = parser.parse_intermixed_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as exit:
        return 2 if exit.code else 0
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("nodes.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if args.cells and not (args.mode == "swings" and args.table):
        print("nodes.py: --cells goes with swings --table", file=sys.stderr)
        return 2
    try:
        if args.table and args.mode == "swings":
            if not args.cells:
                raise MeasureError("swings --table needs --cells RECORD")
            lines = swings_table(folder, args.cells)
        elif args.table:
            lines = tune_table(folder)
        else:
            figures = swings_figures(folder) if args.mode == "swings" else tune_figures(folder)
            lines = [f"{name} = {format_value(value)}" for name, value in figures.items()]
    except MeasureError as error:
        print(f"nodes.py: {args.mode}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
