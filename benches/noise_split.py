"""Noise share of each block, or of each shaper node, from an ngspice noise run of the channel.

Reads the integrated device contributions that benches/noise.sp prints into
noise_all.txt and the ENC that it prints into run.log, both in its run folder.
With --nodes, the shaper's devices are grouped by the node that their cell drives
(NODES below) and the other blocks keep their block name.
"""
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(onoise_total(?:_(.+?))?) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class SplitError(Exception):
    pass


def read_contributions(path):
    total = None
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith(("inoise_total", "Index", "---")):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SplitError(f"{path}:{number}: cannot parse: {line.strip()[:60]}")
        value = float(match.group(3))
        if not math.isfinite(value) or value < 0:
            raise SplitError(f"{path}:{number}: bad value {match.group(3)}")
        if match.group(2) is None:
            total = value
        else:
            values.append((match.group(2), value))
    if total is None:
        raise SplitError(f"{path}: no onoise_total")
    if not values:
        raise SplitError(f"{path}: no device contributions")
    return total, values


def partial_contributions(values):
    # ngspice 45 prints some OSDI device totals with another vector's value, so only the partial
    # contributions (the names that extend a device's name) are summed; a name may repeat
    names = {name for name, _ in values}
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    partials = [(name, value) for name, value in values if name not in totals]
    if not totals:
        raise SplitError("no device has partial contributions")
    return partials


def block_of(device):
    parts = device.split(".")
    if len(parts) > 3 and parts[1] == "xdut":
        return parts[2]
    return "bench"


# the node each shaper instance belongs to: a cell by the node that its output drives, a capacitor
# or resistor by the node it sits on; the differentiator's cells drive d and, through their copy
# halves, na1 with the same current, so their whole noise stands under d; t4 is n4's tap
NODES = {
    "xdiff": {"xgd": "d", "xcd": "d"},
    "xlp1": {"xl1": "na1", "xc1": "na1", "xi2": "n2", "xl2": "n2", "xc2": "n2"},
    "xlp2": {"xi3": "na2", "xl3": "na2", "xc3": "na2", "xi4": "n4", "xl4": "n4",
             "xc4": "n4", "xrtop": "n4", "xrbot": "n4", "xctop": "n4", "xcbot": "n4"},
}


def node_of(device):
    block = block_of(device)
    if block not in NODES:
        return block
    instance = device.split(".")[3]
    found = [node for prefix, node in NODES[block].items()
             if instance.startswith(prefix)]
    if len(found) != 1:
        raise SplitError(f"{device}: no single node for {block}.{instance}")
    return found[0]


def split(total, values, group=block_of):
    power = {}
    for name, value in partial_contributions(values):
        block = group(name)
        power[block] = power.get(block, 0.0) + value * value
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > 0.01 * total:
        raise SplitError(f"contributions give {summed:.4g} V against onoise_total {total:.4g} V")
    return power


def read_enc(run_log):
    found = re.findall(r"^enc_e = (\S+)$", Path(run_log).read_text(), re.M)
    if len(found) != 1:
        raise SplitError(f"{run_log}: expected one enc_e line, found {len(found)}")
    enc = float(found[0])
    if not math.isfinite(enc) or enc <= 0:
        raise SplitError(f"{run_log}: bad enc_e {found[0]}")
    return enc


def main(argv):
    args = argv[1:]
    nodes = args[:1] == ["--nodes"]
    if nodes:
        args = args[1:]
    if len(args) != 1:
        print("usage: noise_split.py [--nodes] RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(args[0])
    try:
        total, values = read_contributions(folder / "noise_all.txt")
        power = split(total, values, node_of if nodes else block_of)
        enc = read_enc(folder / "run.log")
    except (SplitError, OSError, ValueError) as error:
        print(f"noise_split.py: {error}", file=sys.stderr)
        return 2
    whole = sum(power.values())
    print(f"{'node' if nodes else 'block':<8} {'enc_e':>8} {'share_pct':>10}")
    for block, value in sorted(power.items(), key=lambda item: -item[1]):
        print(f"{block:<8} {enc * math.sqrt(value / whole):8.0f} {100 * value / whole:10.1f}")
    print(f"{'total':<8} {enc:8.0f} {100.0:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
