#!/usr/bin/env python3
"""Record of the benches run at one crossing corner, held to the locked rows.

Each log holds a `signoff sim` command line starting with "$ ", its output and an "exit N" line.
A row restricted to other corners or judged over mismatch samples is listed as not judged. A run
that printed no figure fails the record, while a missed row is only recorded.
"""
import re
import sys
import tomllib
from pathlib import Path

ITEM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:\.\.(\S+))?")
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


class RecordError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def corner_text(config, name):
    corners = [corner for corner in read_toml(config).get("corner", []) if corner.get("name") == name]
    if len(corners) != 1:
        raise RecordError(f"{config}: {len(corners)} corners named {name}")
    corner = corners[0]
    parts = [corner.get("process", "?"), f"{corner.get('vdd', '?')} V", f"{corner.get('temp', '?')} C"]
    parts += [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return ", ".join(str(part) for part in parts)


def read_rows(limits):
    rows = read_toml(limits).get("spec", [])
    if not rows:
        raise RecordError(f"{limits}: no rows")
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise RecordError(f"{limits}: row {row.get('name', '?')} names no BENCH.FIGURE")
        if "min" not in row and "max" not in row:
            raise RecordError(f"{limits}: row {row['name']} has no limit")
    return rows


def number(text):
    if not NUMBER.fullmatch(text):
        return None
    return float(text)


def parse_figures(text):
    figures = {}
    for item in text.split(", "):
        match = ITEM.fullmatch(item.strip())
        if not match:
            return None
        low = number(match.group(2))
        high = number(match.group(3)) if match.group(3) else low
        if low is None or high is None:
            return None
        figures[match.group(1)] = (min(low, high), max(low, high))
    return figures


def read_log(path, corner):
    try:
        lines = Path(path).read_text(encoding="utf-8", errors="replace").rstrip("\n").split("\n")
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    if len(lines) < 2 or not lines[0].startswith("$ "):
        raise RecordError(f"{path}: first line is not the command")
    command = lines[0][2:].split()
    if len(command) < 4 or command[:2] != ["signoff", "sim"] or "--corner" not in command:
        raise RecordError(f"{path}: not a signoff sim command")
    bench = command[3]
    place = command.index("--corner") + 1
    if place >= len(command) or command[place] != corner:
        raise RecordError(f"{path}: command runs another corner than {corner}")
    status = re.fullmatch(r"exit ([0-9]+)", lines[-1])
    if not status:
        raise RecordError(f"{path}: last line is not the exit status")

    output = lines[1:-1]
    head = f"{bench} {corner}: "
    found = [line[len(head):] for line in output if line.startswith(head)]
    figures = parse_figures(found[0]) if len(found) == 1 else None
    return {"bench": bench, "command": lines[0][2:], "output": output,
            "status": int(status.group(1)), "figures": figures}


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def judge(row, figures):
    bench, name = row["figure"].split(".", 1)
    if "corners" in row:
        return None, f"not judged, the row holds at {', '.join(row['corners'])} only"
    if "samples" in row:
        return None, f"not judged, the row is a statistic over {row['samples']} mismatch samples"
    if name not in figures:
        return None, "no figure"
    low, high = figures[name]
    missed = ("min" in row and low < row["min"]) or ("max" in row and high > row["max"])
    verdict = "missed" if missed else "met"
    if row.get("stretch"):
        verdict += ", stretch"
    value = f"{low:.6g}" if low == high else f"{low:.6g} to {high:.6g}"
    return value, verdict


def record(config, limits, corner, logs):
    lines = [f"corner {corner}: {corner_text(config, corner)} ({config})",
             f"rows: {limits}"]
    rows = read_rows(limits)
    runs = [read_log(log, corner) for log in logs]
    counts = {"met": 0, "missed": 0, "failed": 0}
    for run in runs:
        lines += ["", f"== {run['bench']}", f"$ {run['command']}", *run["output"],
                  f"exit {run['status']}"]
        if run["figures"] is None:
            lines.append("failed: the run printed no figure")
            counts["failed"] += 1
            continue
        own = [row for row in rows if row["figure"].split(".", 1)[0] == run["bench"]]
        if not own:
            lines.append("no locked row reads this bench")
            continue
        table = [("row", "figure", "value", "limit", "verdict")]
        for row in own:
            value, verdict = judge(row, run["figures"])
            table.append((row["name"], row["figure"], value or "-", limit_text(row), verdict))
            if verdict == "no figure":
                counts["failed"] += 1
            elif value is not None:
                counts["missed" if verdict.startswith("missed") else "met"] += 1
        widths = [max(len(entry[column]) for entry in table) for column in range(4)]
        for entry in table:
            lines.append("  ".join(text.ljust(width) for text, width in zip(entry, widths))
                         + "  " + entry[4])
    lines += ["", f"summary: {counts['met']} rows met, {counts['missed']} missed, "
                  f"{counts['failed']} runs or figures missing"]
    return lines, counts["failed"] == 0


def main(argv):
    if len(argv) < 5:
        print("usage: crossings.py CONFIG LIMITS CORNER LOG...", file=sys.stderr)
        return 2
    try:
        lines, complete = record(argv[1], argv[2], argv[3], argv[4:])
    except RecordError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if not complete:
        print("crossings.py: a run or figure is missing, see the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
