"""Plot of the 30 fC pulse at out from the pulse bench's wrdata file."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(source, target):
    time_ns, out_mv = [], []
    with open(source) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise SystemExit(f"plot_pulse.py: {source}: unexpected line: {line.strip()[:60]}")
            time_ns.append(float(fields[0]) * 1e9)
            out_mv.append(float(fields[1]) * 1e3)
    if not time_ns:
        raise SystemExit(f"plot_pulse.py: {source}: no samples")
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(time_ns, out_mv, linewidth=1.2)
    axis.set_xlim(60, 1700)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("out (mV)")
    axis.set_title("30 fC at 100 ns, cal_in 0.3 V steps at 500 ns (disabled) and 1300 ns (enabled)", fontsize=8)
    axis.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_pulse.py WAVE_FILE PNG_FILE")
    main(sys.argv[1], sys.argv[2])
