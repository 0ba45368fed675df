#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
from nodes import read_figures  # noqa: E402

SAMPLE = re.compile(r".+_sample_([0-9]+)")
FIGURES = ("gain_mv_fc", "baseline_mv")


def read_samples(folder):
    samples = {}
    for run in Path(folder).iterdir():
        match = SAMPLE.fullmatch(run.name)
        if match and run.is_dir():
            samples[int(match.group(1))] = read_figures(run / "run.log", FIGURES)
    if len(samples) < 2:
        raise MeasureError(f"{folder}: {len(samples)} sample runs, at least 2 needed")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise MeasureError(f"{folder}: sample numbers are not 1 to {len(samples)}")
    return samples


def spread(samples):
    count = len(samples)
    result = {"samples": count}
    for name in FIGURES:
        values = [figures[name] for figures in samples.values()]
        mean = sum(values) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
        worst = max(samples, key=lambda number: abs(samples[number][name] - mean))
        result[f"{name}_mean"] = mean
        result[f"{name}_sigma"] = sigma
        result[f"{name}_worst"] = samples[worst][name]
        result[f"{name}_worst_sample"] = worst
    result["gain_sigma_over_mean"] = result["gain_mv_fc_sigma"] / result["gain_mv_fc_mean"]
    return result


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: mismatch.py SIGNOFF_BENCH_FOLDER", file=sys.stderr)
        return 2
    try:
        result = spread(read_samples(args[0]))
    except (MeasureError, OSError) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
