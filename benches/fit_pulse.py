import math
import sys
from pathlib import Path

from scipy.optimize import minimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

PULSE_END_S = 480e-9
# middle of the bench's 1 ns charge at 100 ns, from which tp_ns is counted
CHARGE_S = 100.75e-9
TAIL_FRACTION = 0.05
MIN_POINTS = 20
ORDER = 4


class FitError(Exception):
    pass


def read_wave(path):
    try:
        times, values = waves.time_and_value(path)
    except waves.WaveError as error:
        raise FitError(str(error)) from None
    if len(times) < MIN_POINTS:
        raise FitError(f"{path}: {len(times)} points, at least {MIN_POINTS} needed")
    return times, values


def fit_window(times, values):
    # the tail is cut where it falls below 5 % of the peak, because the shaper's undershoot is no
    # CR-RC4
    rows = [(t, v) for t, v in zip(times, values) if t <= PULSE_END_S]
    if len(rows) < MIN_POINTS:
        raise FitError(f"{len(rows)} points before {PULSE_END_S * 1e9:g} ns, at least {MIN_POINTS} needed")
    base = rows[0][1]
    peak_index = max(range(len(rows)), key=lambda i: abs(rows[i][1] - base))
    height = rows[peak_index][1] - base
    spread = max(v for _, v in rows) - min(v for _, v in rows)
    if spread <= 0 or abs(height) < 0.5 * spread:
        raise FitError("no pulse above the first sample's level")
    end = len(rows)
    for i in range(peak_index, len(rows)):
        if (rows[i][1] - base) / height < TAIL_FRACTION:
            end = i + 1
            break
    window = rows[:end]
    if len(window) < MIN_POINTS:
        raise FitError(f"{len(window)} points in the pulse, at least {MIN_POINTS} needed")
    return window, rows[peak_index][0]


def shape(t, tau, t0):
    if t <= t0:
        return 0.0
    x = (t - t0) / tau
    return x ** ORDER * math.exp(-x)


def linear_part(window, tau, t0):
    # base and A by least squares for this tau and t0; trapezoid weights keep a dense stretch of
    # time steps from outweighing a sparse one
    weights = [0.0] * len(window)
    for i in range(len(window) - 1):
        step = window[i + 1][0] - window[i][0]
        weights[i] += step / 2
        weights[i + 1] += step / 2
    s11 = s12 = s22 = r1 = r2 = 0.0
    shapes = [shape(t, tau, t0) for t, _ in window]
    for w, g, (_, v) in zip(weights, shapes, window):
        s11 += w
        s12 += w * g
        s22 += w * g * g
        r1 += w * v
        r2 += w * v * g
    det = s11 * s22 - s12 * s12
    if det <= 1e-30 * max(s11 * s22, 1e-300):
        return None
    base = (r1 * s22 - r2 * s12) / det
    amplitude = (s11 * r2 - s12 * r1) / det
    residual = sum(w * (v - base - amplitude * g) ** 2 for w, g, (_, v) in zip(weights, shapes, window))
    return base, amplitude, residual / s11


def cost(window, tau, t0):
    if tau <= 0:
        return math.inf
    solved = linear_part(window, tau, t0)
    return math.inf if solved is None else solved[2]


def fit(times, values):
    window, peak_time = fit_window(times, values)
    span = peak_time - window[0][0]
    if span <= 0:
        raise FitError("the pulse peaks at the first sample")

    # coarse grid on tau and peak time, then the simplex
    best = None
    for i in range(1, 25):
        tau = span / ORDER * i / 12
        for j in range(-8, 9):
            t0 = peak_time - ORDER * tau + j * tau / 4
            score = cost(window, tau, t0)
            if best is None or score < best[0]:
                best = (score, tau, t0)
    _, tau, t0 = best
    # the simplex in ns, so that its tolerances read in ns
    start = [tau * 1e9, t0 * 1e9]
    simplex = [start, [start[0] * 1.1, start[1]], [start[0], start[1] + start[0] / 10]]
    result = minimize(lambda x: cost(window, x[0] * 1e-9, x[1] * 1e-9), start, method="Nelder-Mead",
                      options={"initial_simplex": simplex, "xatol": 1e-5, "fatol": 0.0, "maxiter": 2000})
    tau, t0 = result.x[0] * 1e-9, result.x[1] * 1e-9
    solved = linear_part(window, tau, t0)
    if solved is None or tau <= 0 or solved[1] == 0:
        raise FitError("the fit did not converge")
    base, amplitude, mean_square = solved
    peak = amplitude * ORDER ** ORDER * math.exp(-ORDER)
    return {
        "tau_ns": tau * 1e9,
        "t0_ns": t0 * 1e9,
        "delay_ns": (t0 - CHARGE_S) * 1e9,
        "peak_time_ns": (t0 + ORDER * tau) * 1e9,
        "peak_mv": peak * 1e3,
        "base_mv": base * 1e3,
        "rms_pct": 100 * math.sqrt(mean_square) / abs(peak),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: fit_pulse.py RUN_FOLDER_OR_WAVE", file=sys.stderr)
        return 2
    path = Path(argv[1])
    if path.is_dir():
        path = path / "pulse_wave.txt"
    try:
        figures = fit(*read_wave(path))
    except FitError as error:
        print(f"fit_pulse.py: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
