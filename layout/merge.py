#!/usr/bin/env python3
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([+-]?[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)$")


class MergeError(Exception):
    pass


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read {text!r} as a value")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(fields, where):
    if len(fields) < 6:
        raise MergeError(f"{where}: a MOS needs four nets and a model")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"{where}: stray field {field!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in JUNCTIONS + ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: {name} has no {key}")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    out = []
    groups = OrderedDict()
    inside = False
    for number_, line in enumerate(lines, start=1):
        where = f"line {number_}"
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if inside:
                raise MergeError(f"{where}: nested .subckt")
            inside = True
            out.append(line)
            continue
        if fields and fields[0].lower() == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends without .subckt")
            out.extend(emit(groups))
            groups.clear()
            inside = False
            out.append(line)
            continue
        if line.startswith("+"):
            raise MergeError(f"{where}: continuation lines are not read")
        if inside and len(fields) > 5 and fields[0][0] in "xX" and fields[5] in MOS:
            name, drain, gate, source, bulk, model, params = parse_mos(fields, where)
            shape = tuple(round(number(params.get(key, "1"), where) * 1e9) for key in ("w", "l", "ng"))
            key = (model, gate, bulk, tuple(sorted((drain, source))), shape)
            groups.setdefault(key, []).append((name, drain, source, params, where))
            continue
        out.append(line)
    if inside:
        raise MergeError("no .ends")
    return out


def emit(groups):
    # fingers become one instance with m, whose mismatch the kit scales by sqrt(m w l); merged
    # into ng instead, PSP gives the device less gate-drain capacitance than its fingers have
    lines = []
    for index, ((model, gate, bulk, channel, _), fingers) in enumerate(groups.items()):
        # orientation of most fingers
        forward = sum(1 for _, drain, _, _, _ in fingers if drain == channel[0])
        drain, source = channel if forward * 2 >= len(fingers) else channel[::-1]
        totals = dict.fromkeys(JUNCTIONS, 0.0)
        count = 0.0
        for _, finger_drain, _, params, where in fingers:
            flipped = finger_drain != drain
            multiplier = number(params.get("m", "1"), where)
            for key in JUNCTIONS:
                target = SWAPPED.get(key, key) if flipped else key
                totals[target] += number(params[key], where) * multiplier
            count += multiplier
        params = fingers[0][3]
        shape = " ".join(f"{key}={params[key]}" for key in ("w", "l"))
        if "ng" in params:
            shape += f" ng={params['ng']}"
        junctions = " ".join(f"{key}={totals[key] / count:.6g}" for key in ("ad", "as", "pd", "ps"))
        lines.append(f"Xm{index} {drain} {gate} {source} {bulk} {model} {shape} {junctions} "
                     f"m={count:.0f} pre_layout=0\n")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8") as handle:
            lines = handle.readlines()
        if not lines:
            raise MergeError("empty netlist")
        merged = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w", encoding="utf-8") as handle:
        handle.write("* merged from the flat extraction by layout/merge.py\n")
        handle.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
