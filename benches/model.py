#!/usr/bin/env python3
"""Real-number model of the channel against its transistors at one corner.

The model's parameters come from short runs of the blocks, wired here rather than by
spice/latis.spice, through the models and cells that signoff hands over. The transistor channel
is the fixture of the pulse bench, so a wiring slip in the top level shows as a model error.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

from scipy.optimize import minimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, column, parse_number, read_waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["limits.sv", "csa.sv", "differentiator.sv", "section.sv", "lp1.sv", "lp2.sv",
                 "follower.sv", "latis_model.sv", "harness.cpp"]

CHARGE_FC = 30.0
CHARGE_NS = 20.0
CSA_STEP_NS = 0.02
SHAPER_STEP_NS = 0.025
SHAPER_WINDOW_NS = 100.0
FIT_PEAKS = 1.5
FIT_LEAST_NS = 30.0
LIMIT_D_SWEEP_V = 0.2
LIMIT_GATE_UP_V = 0.9
LIMIT_GATE_DOWN_V = 0.45
LIMIT_GATE_STEP_V = 0.05
CSA_DC_REACH_A = 150e-9
CSA_DC_STEP_A = 3e-9
LIMIT_D_STEP_V = 0.025
LINKED_FOLDERS = ("spice", "benches")
SECTIONS = (("d", "na1"), ("na1", "n2"), ("n2", "na2"), ("na2", "n4"))
LARGE_FC = 100.0
CSA_END_NS = 160.0
CSA_SETTLED_NS = 60.0
CHANNEL_END_NS = 130.0

PILEUP_SPACINGS_NS = (50, 75, 100, 150, 200, 300, 500, 700, 1000)
PILEUP_CHECK_NS = 200
LINEARITY_CHARGES_FC = (1, 2, 5, 10, 20, 50, 100, 150, 200)
LINEARITY_LINE_FC = 20
LINEARITY_CHECK_FC = 100

PARAMETERS = [
    "csa_gain_mv_fc", "csa_rise_ns", "csa_loop_ns", "csa_decay_ns", "y_low_mv", "y_high_mv",
    "diff_gain", "diff_tau_ns", "diff_cell_ns", "pole_zero_ns",
    "na1_gain", "na1_tau_ns", "na1_cell_ns", "na1_scale_mv", "na1_load_mv", "na1_low_mv", "na1_high_mv",
    "n2_gain", "n2_tau_ns", "n2_cell_ns", "n2_scale_mv", "n2_load_mv", "n2_low_mv", "n2_high_mv",
    "na2_gain", "na2_tau_ns", "na2_cell_ns", "na2_scale_mv", "na2_load_mv", "na2_low_mv", "na2_high_mv",
    "n4_gain", "n4_tau_ns", "n4_cell_ns", "n4_scale_mv", "n4_load_mv", "n4_low_mv", "n4_high_mv",
    "sf_gain", "sf_tau_ns", "out_low_mv", "out_high_mv", "baseline_mv",
]

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open|could not find include|^too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE)


class ModelError(Exception):
    pass


# waveforms

def resample(time, values, start, stop, step):
    """Linear interpolation onto start, start + step, ... up to stop."""
    if start < time[0] or stop > time[-1]:
        raise ModelError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    count = int(round((stop - start) / step)) + 1
    result = []
    index = 0
    for sample in range(count):
        at = start + sample * step
        while index + 2 < len(time) and time[index + 1] < at:
            index += 1
        t0, t1 = time[index], time[index + 1]
        fraction = 0.0 if t1 == t0 else (at - t0) / (t1 - t0)
        result.append(values[index] + fraction * (values[index + 1] - values[index]))
    return result


def value_at(time, values, at):
    return resample(time, values, at, at, 1.0)[0]


def mean_before(time, values, before):
    picked = [value for when, value in zip(time, values) if when <= before]
    if not picked:
        raise ModelError(f"no samples before {before:g} s")
    return sum(picked) / len(picked)


# section fits

def lag_factor(cell, step):
    return 1.0 - math.exp(-step / cell)


def cell_current(value, scale):
    return scale * math.tanh(value / scale)


def section_response(inputs, tau, cell, step, scale=math.inf, gain=1.0, load=math.inf):
    """Response of a gm-C section whose cells lag by cell, and whose input and load cells compress on
    scale and load (mV), as in model/section.sv; unit gain unless given."""
    lag = lag_factor(cell, step)
    sensed_in = sensed_out = out = 0.0
    output = []
    for value in inputs:
        current = (gain * (sensed_in if math.isinf(scale) else cell_current(sensed_in, scale)) -
                   (sensed_out if math.isinf(load) else cell_current(sensed_out, load)))
        sensed_in, out, sensed_out = (sensed_in + (value - sensed_in) * lag,
                                      out + current * step / tau,
                                      sensed_out + (out - sensed_out) * lag)
        output.append(out)
    return output


def differentiator_response(inputs, tau, cell, step):
    """Unit-gain response of node d to the change of y, as in model/differentiator.sv without the
    pole-zero current."""
    lag = lag_factor(cell, step)
    sensed = d = 0.0
    previous = inputs[0]
    output = []
    for value in inputs:
        d, sensed = d + (value - previous) - sensed * step / tau, sensed + (d - sensed) * lag
        previous = value
        output.append(d)
    return output


def pole_response(inputs, tau, step):
    """Unit-gain response of one pole, as in model/follower.sv."""
    lag = lag_factor(tau, step)
    out = 0.0
    output = []
    for value in inputs:
        out += (value - out) * lag
        output.append(out)
    return output


def best_gain(response, outputs):
    norm = sum(value * value for value in response)
    if norm == 0 or not math.isfinite(norm):
        return 0.0, math.inf
    gain = sum(r * o for r, o in zip(response, outputs)) / norm
    return gain, sum((o - gain * r) ** 2 for r, o in zip(response, outputs))


def fit_response(response, inputs, outputs, start, what, low=0.02, high=500.0):
    """Gain and time constants (ns) whose response fits the output best in least squares."""
    if len(inputs) != len(outputs) or len(inputs) < 10:
        raise ModelError(f"{what}: a fit needs equal input and output samples, at least 10")

    def error(logs):
        if any(not math.log(low) < value < math.log(high) for value in logs):
            return math.inf
        return best_gain(response(inputs, *map(math.exp, logs)), outputs)[1]

    logs = [math.log(value) for value in start]
    simplex = [logs] + [[value + (0.5 if index == corner else 0.0) for index, value in enumerate(logs)]
                        for corner in range(len(logs))]
    found = minimize(error, logs, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-4, "fatol": 0.0, "maxiter": 400})
    taus = [math.exp(value) for value in found.x]
    if any(not low * 1.05 < tau < high / 1.05 for tau in taus):
        raise ModelError(f"{what}: fit ran to the edge of its range ({', '.join(f'{tau:g}' for tau in taus)} ns)")
    gain, residual = best_gain(response(inputs, *taus), outputs)
    energy = sum(value * value for value in outputs)
    if energy == 0 or residual > 0.01 * energy:
        raise ModelError(f"{what}: fit leaves more than 1 % of the output's energy unexplained")
    return gain, taus


def swing_limits(values, rest, name):
    low = min(values) - rest
    high = max(values) - rest
    if not (low < 0 < high):
        raise ModelError(f"{name}: the sweep did not move the node both ways ({low:g}, {high:g} V)")
    return low, high


# ngspice

def spice_setup(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set")
    osdi = sorted(Path(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError(f"no OSDI models under {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    # spice/latis.spice includes its sections by paths from the project's root, which ngspice
    # resolves from its working folder; links keep them there, since sourcepath would be lowercased
    for name in LINKED_FOLDERS:
        link = folder / name
        if link.is_symlink() or link.exists():
            if not link.is_symlink() or link.resolve() != (ROOT / name).resolve():
                raise ModelError(f"{link}: in the way of a link to {ROOT / name}")
            continue
        link.symlink_to(ROOT / name, target_is_directory=True)


def run_spice(folder, name, body, outputs):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck.write_text(body)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdout=handle, stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    found = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise ModelError(f"ngspice {name}: {reason}; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise ModelError(f"ngspice {name}: wrote no {output}; see {log}")


def fill_deck(name, **values):
    """A deck of benches/ with its $names filled; every name must be given, and only those."""
    path = ROOT / "benches" / f"model_{name}.sp"
    try:
        template = Template(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    wanted = set(template.get_identifiers())
    if wanted != set(values):
        raise ModelError(f"{path}: deck names {sorted(wanted)}, given {sorted(values)}")
    return template.substitute({key: spice_value(value) for key, value in values.items()})


def spice_value(value):
    if isinstance(value, (str, Path)):
        return str(value)
    return f"{value:.9g}"


def csa_deck(header, netlist):
    return fill_deck("csa", header=header, netlist=netlist, charge_current=CHARGE_FC * 1e-6,
                     charge_start=CHARGE_NS * 1e-9, end=CSA_END_NS * 1e-9,
                     dc_reach=CSA_DC_REACH_A, dc_step=CSA_DC_STEP_A)


def shaper_deck(header, netlist, y_rest, y_step, wave):
    return fill_deck("shaper", header=header, netlist=netlist, wave=wave, y_rest=y_rest,
                     y_stepped=y_rest + y_step, step_start=CHARGE_NS * 1e-9, step_end=(CHARGE_NS + 0.5) * 1e-9,
                     end=(CHARGE_NS + SHAPER_WINDOW_NS + 5) * 1e-9)


def limits_deck(header, netlist, d_rest):
    return fill_deck("limits", header=header, netlist=netlist, d_rest=d_rest, d_up=d_rest + LIMIT_D_SWEEP_V,
                     d_down=d_rest - LIMIT_D_SWEEP_V, d_step=LIMIT_D_STEP_V)


def follower_deck(header, netlist, gate_rest):
    return fill_deck("follower", header=header, netlist=netlist, gate_rest=gate_rest,
                     gate_up=gate_rest + LIMIT_GATE_UP_V, gate_down=gate_rest - LIMIT_GATE_DOWN_V,
                     gate_step=LIMIT_GATE_STEP_V)


def channel_deck(header, netlist, charge_fc, spacing_ns=None, end_ns=CHANNEL_END_NS):
    return fill_deck("channel", header=header, netlist=netlist, charge=charge_fc * 1e-15,
                     charge_start=CHARGE_NS * 1e-9, period=spacing_ns * 1e-9 if spacing_ns else 1,
                     end=end_ns * 1e-9)


# parameters from the block runs

def charge_current(time_ns, charges):
    """The benches' charge pulse in fC/ns: 0.5 ns edges and 0.5 ns flat, as in model/harness.cpp."""
    current = 0.0
    for start, charge in charges:
        t = time_ns - start
        if 0 < t < 0.5:
            current += charge * t / 0.5
        elif 0.5 <= t <= 1.0:
            current += charge
        elif 1.0 < t < 1.5:
            current += charge * (1.5 - t) / 0.5
    return current


def csa_response(currents, tau, cell, step, decay_ns):
    feedback = 0.0
    decay = math.exp(-step / decay_ns)
    charges = []
    for current in currents:
        feedback = feedback * decay + current * step
        charges.append(feedback)
    return section_response(charges, tau, cell, step)


def csa_parameters(folder):
    wave_path = folder / "csa_wave.txt"
    waves = read_waves(wave_path)
    time = [value * 1e9 for value in column(waves, "time", wave_path)]
    y = column(waves, "v(y)", wave_path)
    d = column(waves, "v(d)", wave_path)
    pole_zero = column(waves, "i(vpz)", wave_path)
    cd_current = column(waves, "i(vcd)", wave_path)

    before = CHARGE_NS - 0.5
    y_rest = mean_before(time, y, before)
    d_rest = mean_before(time, d, before)
    pz_rest = mean_before(time, pole_zero, before)
    cd_rest = mean_before(time, cd_current, before)

    # rf from the small-signal dc slope at y, and rf cf as that over the charge gain
    small_path = folder / "csa_dc_small.txt"
    small = read_waves(small_path)
    currents = column(small, "i-sweep", small_path)
    levels = column(small, "v(y)", small_path)
    if len(currents) != 5:
        raise ModelError(f"{small_path}: expected 5 sweep points")
    resistance = (levels[3] - levels[1]) / (currents[3] - currents[1])
    if resistance >= 0:
        raise ModelError("csa: y does not fall for a charge into in at dc")

    # gain and loop from the step with the decay taken from the gain found so far
    start = CHARGE_NS - 1.0
    stop = CHARGE_NS + CSA_SETTLED_NS
    step = CSA_STEP_NS
    outputs = [1e3 * (value - y_rest) for value in resample(time, y, start, stop, step)]
    charges = [(CHARGE_NS, CHARGE_FC)]
    inputs = [charge_current(start + index * step + 0.5 * step, charges) for index in range(len(outputs))]
    gain = outputs[-1] / CHARGE_FC
    taus = (2.0, 1.0)
    for _ in range(2):
        decay_ns = resistance / (gain * 1e12) * 1e9
        gain, taus = fit_response(lambda values, tau, cell: csa_response(values, tau, cell, step, decay_ns),
                                  inputs, outputs, taus, "csa")
    decay_ns = resistance / (gain * 1e12) * 1e9

    # cd from the charge it took, the pole-zero conductance from its current at the end
    swing = (y[-1] - y_rest) - (d[-1] - d_rest)
    taken = 0.0
    for t0, t1, i0, i1 in zip(time, time[1:], cd_current, cd_current[1:]):
        if t1 > before:
            taken += (t1 - t0) * 1e-9 * (0.5 * (i0 + i1) - cd_rest)
    cd = taken / swing
    conductance = (pole_zero[-1] - pz_rest) / swing
    if cd <= 0 or conductance <= 0:
        raise ModelError(f"csa: cd {cd:g} F and pole-zero conductance {conductance:g} S must both be positive")

    up = read_waves(folder / "csa_dc_up.txt")
    down = read_waves(folder / "csa_dc_down.txt")
    low, high = swing_limits(column(up, "v(y)") + column(down, "v(y)"), column(up, "v(y)")[0], "y")

    return {
        "csa_gain_mv_fc": gain,
        "csa_rise_ns": taus[0],
        "csa_loop_ns": taus[1],
        "csa_decay_ns": decay_ns,
        "y_low_mv": 1e3 * low,
        "y_high_mv": 1e3 * high,
        "pole_zero_ns": cd / conductance * 1e9,
    }, {"y_rest": y_rest, "y_step": 1e-3 * gain * CHARGE_FC}


def pulse_window(values, start_index, step):
    """Samples up to FIT_PEAKS times the node's peaking time, and at least FIT_LEAST_NS."""
    peak = max(range(len(values)), key=lambda index: abs(values[index]))
    count = max(FIT_LEAST_NS / step, start_index + FIT_PEAKS * (peak - start_index))
    return int(min(len(values), count))


def shaper_nodes(folder, name):
    """Every node of a shaper run in mV from its rest level, and the rest levels in V."""
    wave_path = folder / f"{name}_wave.txt"
    waves = read_waves(wave_path)
    time = [value * 1e9 for value in column(waves, "time", wave_path)]
    nodes = {}
    rests = {}
    for node in ("y", "d", "na1", "n2", "na2", "n4", "gate", "out"):
        values = column(waves, f"v({node})", wave_path)
        rests[node] = mean_before(time, values, CHARGE_NS - 0.5)
        nodes[node] = [1e3 * (value - rests[node])
                       for value in resample(time, values, CHARGE_NS - 1.0, CHARGE_NS + SHAPER_WINDOW_NS,
                                             SHAPER_STEP_NS)]
    return nodes, rests


def shaper_parameters(folder):
    nodes, rests = shaper_nodes(folder, "shaper")
    large, _ = shaper_nodes(folder, "shaper_large")
    step = SHAPER_STEP_NS
    step_index = int(round(1.0 / step))

    # every block is fitted over its own pulse, where the peak is made, and not over its long tail
    def window(waves, node):
        return pulse_window(waves[node], step_index, step)

    def fit(response, source, node, start_taus, what):
        count = window(nodes, node)
        return fit_response(response, nodes[source][:count], nodes[node][:count], start_taus, what)

    parameters = {}
    gain, (tau, cell) = fit(lambda values, tau, cell: differentiator_response(values, tau, cell, step),
                            "y", "d", (6.0, 1.0), "differentiator")
    parameters.update(diff_gain=gain, diff_tau_ns=tau, diff_cell_ns=cell)
    for source, node in SECTIONS:
        gain, (tau, cell) = fit(lambda values, tau, cell: section_response(values, tau, cell, step),
                                source, node, (6.0, 1.0), node)

        # the scale comes from the large pulse; the cells already compress the small one a little,
        # so its fit is then redone through them
        count = window(large, node)
        scale, load = fit_scales(large[source][:count], large[node][:count], gain, tau, cell, step, node)
        count = window(nodes, node)
        gain, tau, cell = fit_compressed(nodes[source][:count], nodes[node][:count], gain, tau, cell, scale,
                                         load, step, node)
        parameters.update({f"{node}_gain": gain, f"{node}_tau_ns": tau, f"{node}_cell_ns": cell,
                           f"{node}_scale_mv": scale, f"{node}_load_mv": load})
    gain, (tau,) = fit(lambda values, tau: pole_response(values, tau, step), "n4", "out", (1.0,), "follower")
    parameters.update(sf_gain=gain, sf_tau_ns=tau, baseline_mv=1e3 * rests["out"])
    return parameters, rests


def fit_compressed(inputs, outputs, gain, tau, cell, scale, load, step, what):
    """Gain and time constants (ns) of a section whose cells compress on scale, from the linear fit."""
    def error(values):
        if not all(-4.0 < value < 7.0 for value in values[1:]):
            return math.inf
        response = section_response(inputs, math.exp(values[1]), math.exp(values[2]), step, scale, values[0], load)
        return sum((r - o) ** 2 for r, o in zip(response, outputs))

    start = [gain, math.log(tau), math.log(cell)]
    simplex = [start] + [[value + (0.02 * gain if index == corner == 0 else 0.05 if index == corner else 0.0)
                          for index, value in enumerate(start)] for corner in range(3)]
    found = minimize(error, start, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-5, "fatol": 0.0, "maxiter": 300})
    energy = sum(value * value for value in outputs)
    if not math.isfinite(found.fun) or found.fun > 0.01 * energy:
        raise ModelError(f"{what}: fit through the cells leaves more than 1 % of the output's energy unexplained")
    return found.x[0], math.exp(found.x[1]), math.exp(found.x[2])


def fit_scales(inputs, outputs, gain, tau, cell, step, what, low=20.0, high=1e5):
    """Scales (mV) of a section's input and load cells from a large pulse, with its small-signal fit held."""
    def error(values):
        if not all(math.log(low) < value < math.log(high) for value in values):
            return math.inf
        response = section_response(inputs, tau, cell, step, math.exp(values[0]), gain, math.exp(values[1]))
        return sum((r - o) ** 2 for r, o in zip(response, outputs))

    start = [math.log(300.0), math.log(300.0)]
    simplex = [start, [start[0] + 0.5, start[1]], [start[0], start[1] + 0.5]]
    found = minimize(error, start, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-4, "fatol": 0.0, "maxiter": 300})
    scales = [math.exp(value) for value in found.x]
    if min(scales) < low * 1.05:
        raise ModelError(f"{what}: cell scales ran to {scales[0]:g} and {scales[1]:g} mV")
    return [min(scale, high / 1.05) for scale in scales]


def limit_parameters(folder, rests):
    """Swing limits from the levels the nodes rest at in the shaper run."""
    parameters = {}
    up = read_waves(folder / "limits_d_up.txt")
    down = read_waves(folder / "limits_d_down.txt")
    for node in ("na1", "n2", "na2", "n4"):
        low, high = swing_limits(column(up, f"v({node})") + column(down, f"v({node})"), rests[node], node)
        parameters[f"{node}_low_mv"], parameters[f"{node}_high_mv"] = 1e3 * low, 1e3 * high
    up = read_waves(folder / "limits_gate_up.txt")
    down = read_waves(folder / "limits_gate_down.txt")
    low, high = swing_limits(column(up, "v(out)") + column(down, "v(out)"), rests["out"], "out")
    parameters["out_low_mv"], parameters["out_high_mv"] = 1e3 * low, 1e3 * high
    return parameters


def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"parameters not derived: {', '.join(missing)}")
    lines = [f"{name} = {parameters[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def derive_parameters(folder, header, netlist):
    spice_setup(folder)
    run_spice(folder, "csa", csa_deck(header, netlist), ["csa_wave.txt", "csa_dc_small.txt", "csa_dc_up.txt", "csa_dc_down.txt"])
    parameters, levels = csa_parameters(folder)
    run_spice(folder, "shaper",
              shaper_deck(header, netlist, levels["y_rest"], levels["y_step"], "shaper_wave.txt"),
              ["shaper_wave.txt"])
    run_spice(folder, "shaper_large",
              shaper_deck(header, netlist, levels["y_rest"], levels["y_step"] * LARGE_FC / CHARGE_FC,
                          "shaper_large_wave.txt"),
              ["shaper_large_wave.txt"])
    shaper, rests = shaper_parameters(folder)
    parameters.update(shaper)
    run_spice(folder, "limits", limits_deck(header, netlist, rests["d"]), ["limits_d_up.txt", "limits_d_down.txt"])
    run_spice(folder, "follower", follower_deck(header, netlist, rests["gate"]),
              ["limits_gate_up.txt", "limits_gate_down.txt"])
    parameters.update(limit_parameters(folder, rests))
    write_parameters(folder / "model.params", parameters)
    return parameters


# the model

def build_model(folder):
    verilator = shutil.which("verilator")
    if not verilator:
        raise ModelError("verilator is not on PATH")
    build = folder / "model_build"
    shutil.rmtree(build, ignore_errors=True)
    sources = [str(ROOT / "model" / name) for name in MODEL_SOURCES]
    command = [verilator, "--cc", "--exe", "--build", "-j", "1", "-Wall", "-Wno-DECLFILENAME",
               "--top-module", "latis_model", "--Mdir", str(build), "-o", "latis_model", *sources]
    with open(folder / "model_build.log", "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, check=False)
    binary = build / "latis_model"
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"model build failed (exit {done.returncode}); see {folder / 'model_build.log'}")
    return binary


def parse_peaks(text):
    """Baseline and (charge time, charge, amplitude, time of the extreme) a charge, from the harness."""
    baseline = None
    peaks = []
    for number, line in enumerate(text.split("\n"), start=1):
        fields = line.split()
        if not fields or fields[0] == "#":
            continue
        where = f"model output line {number}"
        if fields[0] == "baseline_mv" and len(fields) == 3 and fields[1] == "=":
            if baseline is not None:
                raise ModelError(f"{where}: second baseline")
            baseline = parse_number(fields[2], where)
        elif fields[0] == "peak" and len(fields) == 6:
            if fields[1] != str(len(peaks) + 1):
                raise ModelError(f"{where}: peak {fields[1]} out of order")
            peaks.append(tuple(parse_number(field, where) for field in fields[2:]))
        else:
            raise ModelError(f"{where}: unexpected line {line.strip()!r}")
    if baseline is None or not peaks:
        raise ModelError("model output holds no baseline or no peak")
    return baseline, peaks


def run_model(binary, folder, parameters_path, charges, name, end_ns=None):
    charge_path = folder / f"{name}.charges"
    charge_path.write_text("".join(f"{time:g} {charge:g}\n" for time, charge in charges))
    command = [str(binary), str(parameters_path), str(charge_path)]
    if end_ns is not None:
        command += ["--end", f"{end_ns:g}"]
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise ModelError(f"model run {name} failed: {done.stderr.strip()}")
    baseline, peaks = parse_peaks(done.stdout)
    if len(peaks) != len(charges):
        raise ModelError(f"model run {name}: {len(peaks)} peaks for {len(charges)} charges")
    return [peak[2] for peak in peaks]


# the transistor channel

def window_peaks(time, values, baseline, starts, charges):
    """Extreme of each charge's own sign above the baseline, from its start to the next start."""
    if len(starts) != len(charges) or not starts:
        raise ModelError("one start time is needed for each charge")
    ends = list(starts[1:]) + [math.inf]
    peaks = []
    for start, stop, charge in zip(starts, ends, charges):
        window = [value for when, value in zip(time, values) if start <= when < stop]
        if not window:
            raise ModelError(f"no samples after the charge at {start:g} ns")
        extreme = max(window) if charge > 0 else min(window)
        peaks.append(extreme - baseline)
    return peaks


def channel_peaks(folder, header, netlist, charge_fc, spacing_ns=None, name="channel"):
    """Peaks of the transistor channel in mV for one charge, or two charges spacing_ns apart."""
    end = CHANNEL_END_NS + (spacing_ns or 0)
    run_spice(folder, name, channel_deck(header, netlist, charge_fc, spacing_ns, end), ["channel_wave.txt"])
    path = folder / f"{name}_wave.txt"
    (folder / "channel_wave.txt").replace(path)
    waves = read_waves(path)
    time = [value * 1e9 for value in column(waves, "time", path)]
    out = [1e3 * value for value in column(waves, "v(out)", path)]
    baseline = value_at(time, out, CHARGE_NS - 1.0)
    starts = [CHARGE_NS] + ([CHARGE_NS + spacing_ns] if spacing_ns else [])
    return window_peaks(time, out, baseline, starts, [charge_fc] * len(starts))


def corner_inputs():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (folder, header, netlist):
        if not path.exists():
            raise ModelError(f"{path}: no such file or folder")
    return folder, header, netlist


def error_bench(folder, header, netlist):
    derive_parameters(folder, header, netlist)
    binary = build_model(folder)
    model = run_model(binary, folder, folder / "model.params", [(CHARGE_NS, CHARGE_FC)], "single")[0]
    transistors = channel_peaks(folder, header, netlist, CHARGE_FC)[0]
    if transistors <= 0:
        raise ModelError(f"transistor peak {transistors:g} mV is not positive")
    print(f"model_peak_mv = {model:.4f}")
    print(f"transistor_peak_mv = {transistors:.4f}")
    print(f"error_pct = {100.0 * abs(model - transistors) / transistors:.4f}")


def change_pct(value, reference):
    return 100.0 * (value - reference) / reference


def pileup_record(folder, header, netlist):
    derive_parameters(folder, header, netlist)
    binary = build_model(folder)
    parameters = folder / "model.params"
    lone = run_model(binary, folder, parameters, [(CHARGE_NS, CHARGE_FC)], "lone")[0]
    lines = [f"Lone {CHARGE_FC:g} fC peak from the model: {lone:.3f} mV", "",
             "spacing (ns)  second peak (mV)  change (%)"]
    changes = {}
    for spacing in PILEUP_SPACINGS_NS:
        charges = [(CHARGE_NS, CHARGE_FC), (CHARGE_NS + spacing, CHARGE_FC)]
        second = run_model(binary, folder, parameters, charges, f"pair_{spacing}")[1]
        changes[spacing] = change_pct(second, lone)
        lines.append(f"{spacing:12d}  {second:16.3f}  {changes[spacing]:10.3f}")

    first, second = channel_peaks(folder, header, netlist, CHARGE_FC, PILEUP_CHECK_NS, "channel_pair")
    transistor_change = change_pct(second, first)
    lines += ["", f"Check at {PILEUP_CHECK_NS} ns against the transistor channel (pulse fixture, two charges):",
              f"transistor first peak {first:.3f} mV, second peak {second:.3f} mV, change {transistor_change:.3f} %",
              f"model change {changes[PILEUP_CHECK_NS]:.3f} %, "
              f"difference {changes[PILEUP_CHECK_NS] - transistor_change:.3f} points of the lone peak"]
    return lines, {"pileup_model_change_pct": changes[PILEUP_CHECK_NS],
                   "pileup_transistor_change_pct": transistor_change}


def fit_line(points):
    count = len(points)
    if count < 2 or len({q for q, _ in points}) < 2:
        raise ModelError("a line needs two distinct charges")
    mean_q = sum(q for q, _ in points) / count
    mean_a = sum(a for _, a in points) / count
    slope = sum((q - mean_q) * (a - mean_a) for q, a in points) / sum((q - mean_q) ** 2 for q, _ in points)
    return slope, mean_a - slope * mean_q


def linearity_table(amplitudes, line_fc=LINEARITY_LINE_FC):
    """Line through the charges up to line_fc of either sign, and each point's deviation from it, in
    mV and as a share of the line at that charge."""
    slope, offset = fit_line([(q, a) for q, a in amplitudes if abs(q) <= line_fc])
    rows = []
    for charge, amplitude in amplitudes:
        line = offset + slope * charge
        if line == 0:
            raise ModelError(f"the line crosses zero at {charge:g} fC")
        deviation = amplitude - line
        rows.append((charge, amplitude, deviation, 100.0 * deviation / abs(line)))
    return slope, offset, rows


def linearity_record(folder, header, netlist):
    derive_parameters(folder, header, netlist)
    binary = build_model(folder)
    parameters = folder / "model.params"
    amplitudes = []
    for magnitude in LINEARITY_CHARGES_FC:
        for charge in (magnitude, -magnitude):
            name = f"charge_{'minus_' if charge < 0 else ''}{magnitude}"
            amplitudes.append((charge, run_model(binary, folder, parameters, [(CHARGE_NS, charge)], name)[0]))
    amplitudes.sort()
    slope, offset, rows = linearity_table(amplitudes)
    lines = [f"Line through the model's amplitudes from -{LINEARITY_LINE_FC} to {LINEARITY_LINE_FC} fC: "
             f"{slope:.4f} mV/fC, offset {offset:.3f} mV",
             "deviation in % of the line at the same charge", "",
             "charge (fC)  amplitude (mV)  deviation (mV)  deviation (%)"]
    lines += [f"{q:11g}  {a:14.3f}  {d:14.3f}  {p:13.3f}" for q, a, d, p in rows]

    model = dict(amplitudes)[LINEARITY_CHECK_FC]
    transistors = channel_peaks(folder, header, netlist, LINEARITY_CHECK_FC, name="channel_check")[0]
    difference = change_pct(model, transistors)
    lines += ["", f"Check at {LINEARITY_CHECK_FC} fC against the transistor channel (pulse fixture):",
              f"transistor {transistors:.3f} mV, model {model:.3f} mV, model {difference:+.3f} % from the transistors"]
    return lines, {"linearity_model_mv": model, "linearity_transistor_mv": transistors}


def record(kind, folder, header, netlist):
    lines, figures = {"pileup": pileup_record, "linearity": linearity_record}[kind](folder, header, netlist)
    (folder / f"{kind}.txt").write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record", nargs="?", choices=["pileup", "linearity"])
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = corner_inputs()
        if arguments.record is None:
            error_bench(folder, header, netlist)
        else:
            record(arguments.record, folder, header, netlist)
    except (ModelError, WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
