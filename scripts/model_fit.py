#!/usr/bin/env python3
"""Parameters of the real-number model from one probed ac run of the transistor chain.

Every block is measured where it works in the chain, at its own bias and with its real
load, and fitted with the poles the model gives it.
"""
import argparse
import json
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_gain  # noqa: E402
import tia_loop  # noqa: E402

PHOTODIODE = "benches/models/photodiode.spice"
COMMON = "benches/common.sp"
SURROUNDINGS = ["spice/bias.spice", "spice/cml_buffer.spice", "spice/dc_offset.spice", "spice/limiting_amp.spice",
                "spice/test_injector.spice", "spice/slicer.spice", "benches/common.sp", "benches/quiet.sp"]
TOP = "spice/rx_top.spice"

# optical drive, 1 V is 1 mW at 50 uA/V
RESPONSIVITY = 50e-6
SWEEP = "dec 40 1k 30g"

# differential probes, written by one wrdata in this order
PROBES = [("input", "v(pd) - v(pd_dummy)"),
          ("first", "v(xrx.xtia.d1p) - v(xrx.xtia.d1n)"),
          ("gate", "v(xrx.xtia.g2p) - v(xrx.xtia.g2n)"),
          ("coupling", "v(xrx.xtia.d1p) - v(xrx.xtia.d1n) - v(xrx.xtia.g2p) + v(xrx.xtia.g2n)"),
          ("adjust", "v(xrx.adjp) - v(xrx.adjn)"),
          ("tia", "v(xrx.tiap) - v(xrx.tian)"),
          ("buffer", "v(xrx.bufp) - v(xrx.bufn)"),
          ("offset", "i(v.xrx.voffsetp) - i(v.xrx.voffsetn)")]
DATA = "model_probes.txt"

# fitting bands
STAGE_BAND = (100e6, 12e9)
NODE_BAND = (100e6, 12e9)
COUPLED_BAND = (1e3, 12e9)
LOOP_BAND = (1e3, 1e6)
MAX_LOOP_ERROR = 0.2
MAX_NODE_RESIDUAL = 0.05


class FitError(Exception):
    pass


def probed_top(text):
    """rx_top with a zero-volt source in each canceller output, so the current it steers into
    adjp and adjn can be read. Each source's current flows from the canceller into adj."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["xoffset"]]
    if len(found) != 1:
        raise FitError(f"{TOP}: {len(found)} xoffset lines, expected 1")
    k = found[0]
    tokens = lines[k].split()
    if tokens[5:7] != ["adjp", "adjn"]:
        raise FitError(f"{TOP}: xoffset does not steer adjp and adjn")
    tokens[5:7] = ["offsetp", "offsetn"]
    lines[k] = " ".join(tokens)
    lines[k + 1:k + 1] = ["voffsetp offsetp adjp 0", "voffsetn offsetn adjn 0"]
    return "\n".join(lines) + "\n"


def detector(path, overrides):
    """Element values of the detector bench model, from its .subckt line."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+photodiode\s+opt\s+pd\s+vpd\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise FitError(f"{path}: no .subckt photodiode line")
    values = {}
    for key, value in re.findall(r"(\w+)=(\S+)", match.group(1)):
        values[key.lower()] = spice_number(value)
    for key in ("rs", "ctr", "rtr", "cj"):
        if key not in values:
            raise FitError(f"{path}: no {key} on the .subckt line")
    values.update(overrides)
    return values


def bench_detector(root, environment):
    """The detector as the chain's benches place it: the bench model's values, then the
    rs_pd and ctr_pd of benches/common.sp, then a configuration's parameters of those names."""
    overrides = {}
    path = os.path.join(root, COMMON)
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for key, value in re.findall(r"(\w+)=(\S+)", line):
                    if key.lower() in ("rs_pd", "ctr_pd"):
                        overrides[key.lower()[:-3]] = spice_number(value)
    if set(overrides) != {"rs", "ctr"}:
        raise FitError(f"{path}: no .param rs_pd and ctr_pd")
    for key, name in (("rs", "SIGNOFF_RS_PD"), ("ctr", "SIGNOFF_CTR_PD")):
        if environment.get(name):
            overrides[key] = spice_number(environment[name])
    return detector(os.path.join(root, PHOTODIODE), overrides)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise FitError(f"unreadable number '{text}'")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def deck(root, header, netlist):
    includes = "\n".join(f".include {os.path.join(root, name)}" for name in SURROUNDINGS)
    with open(header) as handle:
        params = "\n".join(line.strip() for line in handle if line.lower().startswith(".param"))
    probes = " ".join(expression for _, expression in PROBES)
    return (f"* Serlux model fit: the chain's ac response probed at every block boundary\n"
            f".include {header}\n.include {netlist}\n.include rx_top_probed.spice\n"
            f"{includes}\n{params}\n\n"
            f"vopt opt 0 dc 0.25 ac 1\n\n"
            f".control\nac {SWEEP}\nwrdata {DATA} {probes}\n.endc\n.end\n")


def read_probes(path):
    """Frequency and one complex vector a probe, from ngspice's wrdata of complex vectors.
    Lines starting with # are comments."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    rows = []
    width = 3 * len(PROBES)
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != width:
                raise FitError(f"{path}:{number}: {len(fields)} columns, expected {width}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FitError(f"{path}:{number}: unreadable number") from None
            if not all(math.isfinite(value) for value in values):
                raise FitError(f"{path}:{number}: value not finite")
            rows.append(values)
    if len(rows) < 20:
        raise FitError(f"{path}: {len(rows)} points, too few")
    data = numpy.array(rows)
    frequency = data[:, 0]
    if numpy.any(numpy.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies not rising")
    probes = {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, (name, _) in enumerate(PROBES)}
    return frequency, probes


def measure(root, folder, header, netlist):
    """Write and run the probed deck in folder, and return its data."""
    for path in [header, netlist] + [os.path.join(root, name) for name in SURROUNDINGS + [TOP, PHOTODIODE]]:
        if not os.path.isfile(path):
            raise FitError(f"{path}: no such file")
    with open(os.path.join(root, TOP)) as handle:
        top = probed_top(handle.read())
    with open(os.path.join(folder, "rx_top_probed.spice"), "w") as handle:
        handle.write(top)
    with open(os.path.join(folder, "model_fit.cir"), "w") as handle:
        handle.write(deck(root, header, netlist))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(tia_loop.spiceinit())
    try:
        tia_loop.run_ngspice(folder, "model_fit.cir", [DATA])
    except loop_gain.LoopError as error:
        raise FitError(str(error)) from None
    return read_probes(os.path.join(folder, DATA))


def least_squares(columns, target, weight):
    """Real unknowns of sum(column * unknown) = target over complex data."""
    matrix = numpy.array([column * weight for column in columns]).T
    matrix = numpy.vstack([matrix.real, matrix.imag])
    vector = numpy.concatenate([(target * weight).real, (target * weight).imag])
    scale = numpy.abs(matrix).max(axis=0)
    if numpy.any(scale == 0):
        raise FitError("a fitted term is zero over the band")
    solution, *_ = numpy.linalg.lstsq(matrix / scale, vector, rcond=None)
    solution = solution / scale
    residual = numpy.linalg.norm(matrix @ solution - vector) / numpy.linalg.norm(vector)
    return solution, residual


def band(frequency, limits):
    mask = (frequency >= limits[0]) & (frequency <= limits[1])
    if mask.sum() < 10:
        raise FitError(f"fewer than 10 points from {limits[0]:g} to {limits[1]:g} Hz")
    return mask


def one_pole(frequency, ratio, limits=STAGE_BAND):
    """Gain and pole of A/(1 + s/w) through a measured ratio: H + s H / w = A."""
    mask = band(frequency, limits)
    s = 2j * math.pi * frequency[mask]
    (gain, inverse), residual = least_squares([numpy.ones(mask.sum()), -s * ratio[mask]], ratio[mask],
                                              numpy.ones(mask.sum()))
    if not inverse > 0:
        raise FitError("a stage fitted with a pole in the right half plane")
    return gain, 1.0 / (2 * math.pi * inverse), residual


def offset_loop(frequency, probes, limits=LOOP_BAND, poles=2, iterations=10):
    """Gain and real poles of the canceller, G0 / prod(1 + s/w), from the buffer to the
    current it steers into adj.

    The band ends where the loop gain has fallen well under one, since above it the steering
    pair's drain capacitance takes over. The rational fit is Levy's, with Sanathanan and
    Koerner's reweighting toward relative error.
    """
    mask = band(frequency, limits)
    ratio = (probes["offset"] / probes["buffer"])[mask]
    s = 2j * math.pi * frequency[mask]
    denominator = numpy.ones(mask.sum())
    for _ in range(iterations):
        columns = [numpy.ones(mask.sum())] + [-(s ** power) * ratio for power in range(1, poles + 1)]
        solution, _ = least_squares(columns, ratio, 1.0 / (numpy.abs(denominator) * numpy.abs(ratio)))
        denominator = 1 + sum(solution[power] * s ** power for power in range(1, poles + 1))
    roots = numpy.roots(list(solution[:0:-1]) + [1.0])
    if numpy.any(numpy.abs(roots.imag) > 1e-6 * numpy.abs(roots.real)) or numpy.any(roots.real >= 0):
        raise FitError("the offset loop did not fit real left-half-plane poles")
    error = float(numpy.max(numpy.abs(solution[0] / denominator / ratio - 1)))
    if error > MAX_LOOP_ERROR:
        raise FitError(f"the offset loop's fit is off by {100 * error:.0f}% within its band")
    return solution[0], sorted(-roots.real / (2 * math.pi)), error


def node_balance(name, columns, target, weight):
    solution, residual = least_squares(columns, target, weight)
    if residual > MAX_NODE_RESIDUAL:
        raise FitError(f"the {name} balance leaves {100 * residual:.1f}% unexplained")
    return solution, residual


def fit(frequency, probes, element):
    """Model parameters from the probed run and the detector's element values.

    Each node is balanced in differential quantities with the probed voltages. The input
    node takes the detector's Norton current, its own capacitance, a cross term through the
    first stage (its Cgd against the neutralisation) and RF:
        i_det - Yj v_in = s C_in v_in - s C_cross v_1 + (v_in + v_tia) / RF
    The adj node takes the gate-bias resistor Rb, the resistor Ra to the replica and the
    canceller's current i_off, which gives both resistors outright:
        i_off = v_adj / Ra - (v_g - v_adj) / Rb
    The gate node takes the coupling capacitor, the gate's own load, a cross term through
    the second stage (its Cgd against the neutralisation) and Rb:
        s Cc (v_1 - v_g) = s Cg v_g - s Cx v_tia + (v_g - v_adj) / Rb
    The second stage drives its load R2 and carries RF's current into it, which is all
    that reaches the output below the coupling corner:
        v_tia (1 + s/w2) = A2 v_g - R2 (v_in + v_tia) / RF
    """
    s = 2j * math.pi * frequency
    rs, cj = element["rs"], element["cj"]
    tau = element["rtr"] * element["ctr"]
    transit = RESPONSIVITY / (1 + s * tau)
    norton = transit / (1 + s * rs * cj)
    junction = s * cj / (1 + s * rs * cj)
    v_in, v_1, v_gate, v_couple, v_adjust, v_tia, v_buffer, i_offset = (
        probes[name] for name in ("input", "first", "gate", "coupling", "adjust", "tia", "buffer", "offset"))

    # input node
    mask = band(frequency, NODE_BAND)
    (c_in, c_cross, conductance), node_residual = node_balance(
        "input node", [s[mask] * v_in[mask], -s[mask] * v_1[mask], v_in[mask] + v_tia[mask]],
        norton[mask] - junction[mask] * v_in[mask], 1.0 / numpy.abs(norton[mask]))
    if not (c_in > 0 and conductance > 0):
        raise FitError(f"input node fitted with C_in {c_in:g} F and 1/RF {conductance:g} S")
    rf = 1.0 / conductance

    # adj node, in the band where the probed current is the canceller's own
    mask = band(frequency, LOOP_BAND)
    (g_adjust, g_bias), adjust_residual = node_balance(
        "adj node", [v_adjust[mask], v_adjust[mask] - v_gate[mask]], i_offset[mask],
        1.0 / numpy.abs(i_offset[mask]))
    if not (g_adjust > 0 and g_bias > 0):
        raise FitError(f"adj node fitted with 1/Ra {g_adjust:g} S and 1/Rb {g_bias:g} S")

    # gate node, with Rb's current known
    mask = band(frequency, COUPLED_BAND)
    bias_current = g_bias * (v_gate - v_adjust)
    (c_couple, c_gate, c_gate_cross), gate_residual = node_balance(
        "gate node", [s[mask] * v_couple[mask], -s[mask] * v_gate[mask], s[mask] * v_tia[mask]],
        bias_current[mask], 1.0 / numpy.abs(s[mask] * v_couple[mask]))
    if not (c_couple > 0 and c_gate > 0):
        raise FitError(f"gate node fitted with Cc {c_couple:g} F and Cg {c_gate:g} F")

    # stages
    a1, f1, first_residual = one_pole(frequency, v_1 / v_in)
    mask = band(frequency, COUPLED_BAND)
    (a2, r2, inverse), second_residual = least_squares(
        [v_gate[mask], -(v_in[mask] + v_tia[mask]) / rf, -s[mask] * v_tia[mask]], v_tia[mask],
        1.0 / numpy.abs(v_tia[mask]))
    if not (inverse > 0 and r2 > 0):
        raise FitError(f"second stage fitted with a load of {r2:g} ohm and a time constant of {inverse:g} s")
    a_buffer, f_buffer, buffer_residual = one_pole(frequency, v_buffer / v_tia)
    g_offset, (f_offset_a, f_offset_b), loop_error = offset_loop(frequency, probes)

    parameters = {"tau_transit": tau, "cj": cj, "rs": rs, "c_in": c_in, "c_cross": c_cross, "rf": rf,
                  "a1": a1, "f1": f1, "c_couple": c_couple, "c_gate": c_gate, "c_gate_cross": c_gate_cross,
                  "r_bias": 1.0 / g_bias, "r_adjust": 1.0 / g_adjust, "a2": a2, "r2": r2,
                  "f2": 1.0 / (2 * math.pi * inverse), "a_buffer": a_buffer, "f_buffer": f_buffer,
                  "g_offset": g_offset, "f_offset_a": f_offset_a, "f_offset_b": f_offset_b}
    residuals = {"node": node_residual, "adjust": adjust_residual, "gate": gate_residual,
                 "first": first_residual, "second": second_residual, "buffer": buffer_residual,
                 "offset_loop": loop_error}
    return parameters, residuals


def write_parameters(path, parameters, comment):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")
