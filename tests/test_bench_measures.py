# Known-answer runs of the .control blocks in benches/ac.sp, noise.sp and offset.sp
import math
import os
import re
import subprocess

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# photocurrent per volt of vopt
RESPONSIVITY = 50e-6

# ngspice runs at 27 C unless told otherwise
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
NOISE_BAND_HZ = 7.5e9 - 1e6

REFERENCE_HZ = 100e6
SWEEP_START_HZ = 10e3
SWEEP_STOP_HZ = 30e9


def control_block(bench):
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        text = handle.read()
    blocks = re.findall(r"^\.control\b.*?^\.endc\b", text, re.MULTILINE | re.DOTALL)
    assert len(blocks) == 1, f"benches/{bench}.sp holds {len(blocks)} control blocks"
    return blocks[0]


def simulate(folder, bench, circuit):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{bench}.cir"
    deck.write_text(f"* {bench} measures on a known circuit\n{circuit}\n{control_block(bench)}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder, timeout=60)
    return result.returncode, result.stdout + result.stderr


def figures(output):
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, text = match.groups()
        assert name not in values, f"{name} printed twice:\n{output}"
        try:
            values[name] = float(text)
        except ValueError:
            pytest.fail(f"unreadable figure line: {line}")
    return values


def subfolder(parent, name):
    path = parent / name
    path.mkdir()
    return path


def measure(folder, bench, circuit):
    code, output = simulate(folder, bench, circuit)
    assert code == 0, output
    assert "rror" not in output and "failed" not in output, output
    return figures(output)


# ac: photocurrent into a shunt-peaked load, then an ideal high-pass

def shunt_peaked(resistance, ratio, capacitance, shunt, **extra):
    """Load with L = ratio * R^2 * C, coupled through 0.8 nF into the shunt resistance."""
    case = dict(resistance=resistance, inductance=ratio * resistance**2 * capacitance, capacitance=capacitance,
                couple=0.8e-9, shunt=shunt, shunt_inductance=None, tank=None, inverted=False)
    case.update(extra)
    return case


FLAT = shunt_peaked(1e3, 0.25, 20e-15, 1e3)
PEAKED = shunt_peaked(1e3, 0.71, 20e-15, 2e3)
INVERTED = dict(PEAKED, inverted=True)
DOUBLED = shunt_peaked(2e3, 0.71, 10e-15, 2e3)


def inside_rx(lines):
    """The benches read the buffer output inside the top level, as v(xrx.bufp) and v(xrx.bufn)."""
    return "\n".join(["vopt opt 0 dc 0.25 ac 1", "xrx opt rx", ".subckt rx opt"] + lines + [".ends"])


def ac_netlist(case):
    positive, negative = ("bufn", "bufp") if case["inverted"] else ("bufp", "bufn")
    lines = [
        f"gphoto 0 load opt 0 {RESPONSIVITY}",
        f"rload load peak {case['resistance']}",
        f"lpeak peak 0 {case['inductance']}",
    ]
    if case["capacitance"] is not None:
        lines.append(f"cload load 0 {case['capacitance']}")

    if case["tank"] is None:
        lines.append("ebuffer summed 0 load 0 1")
    else:
        gain, ohm, henry, farad = case["tank"]
        lines += [
            "ebuffer summed boosted load 0 1",
            f"gboost 0 tank load 0 {gain}",
            f"rtank tank 0 {ohm}",
            f"ltank tank 0 {henry}",
            f"ctank tank 0 {farad}",
            "eboost boosted 0 tank 0 1",
        ]

    if case["couple"] is None:
        lines.append(f"eoutput {positive} 0 summed 0 1")
    else:
        lines += [
            f"ccouple summed shunt {case['couple']}",
            f"rshunt shunt 0 {case['shunt']}",
            f"eoutput {positive} 0 shunt 0 1",
        ]
        if case["shunt_inductance"] is not None:
            lines.append(f"lshunt shunt 0 {case['shunt_inductance']}")
    lines.append(f"vquiet {negative} 0 0")
    return inside_rx(lines)


def ac_transfer(case, frequency):
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float)
    resistance, inductance = case["resistance"], case["inductance"]
    capacitance = case["capacitance"] or 0.0
    response = (resistance + s * inductance) / (1 + s * resistance * capacitance + s * s * inductance * capacitance)

    if case["tank"] is not None:
        gain, ohm, henry, farad = case["tank"]
        response = response * (1 + gain / (1 / ohm + 1 / (s * henry) + s * farad))

    if case["couple"] is not None:
        shunt = case["shunt"]
        if case["shunt_inductance"] is not None:
            shunt = shunt * s * case["shunt_inductance"] / (shunt + s * case["shunt_inductance"])
        response = response * shunt / (shunt + 1 / (s * case["couple"]))
    return -response if case["inverted"] else response


def crossing(function, low, high, rising):
    """First crossing of -3 dB between low and high in the given direction, or None."""
    grid = numpy.logspace(math.log10(low), math.log10(high), 20001)
    above = function(grid) > -3
    starts = numpy.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    if len(starts) == 0:
        return None
    left, right = grid[starts[0]], grid[starts[0] + 1]
    for _ in range(60):
        middle = 0.5 * (left + right)
        if (function(middle) > -3) == rising:
            right = middle
        else:
            left = middle
    return 0.5 * (left + right)


def ac_expected(case):
    zt_dbohm = 20 * math.log10(abs(ac_transfer(case, REFERENCE_HZ)))

    def relative(frequency):
        return 20 * numpy.log10(numpy.abs(ac_transfer(case, frequency))) - zt_dbohm

    sweep = numpy.logspace(math.log10(SWEEP_START_HZ), math.log10(SWEEP_STOP_HZ), 400001)
    high = crossing(relative, REFERENCE_HZ, SWEEP_STOP_HZ, rising=False)
    low = crossing(relative, SWEEP_START_HZ, REFERENCE_HZ, rising=True)
    return dict(
        zt_dbohm=zt_dbohm,
        peaking_db=float(relative(sweep).max()),
        bw_ghz=high / 1e9 if high else None,
        f_low_mhz=low / 1e6 if low else None,
        phase_deg=math.degrees(numpy.angle(ac_transfer(case, REFERENCE_HZ))),
    )


def check_ac(measured, expected):
    assert measured["zt_dbohm"] == pytest.approx(expected["zt_dbohm"], abs=0.05)
    assert measured["peaking_db"] == pytest.approx(expected["peaking_db"], abs=0.05)
    assert measured["bw_ghz"] == pytest.approx(expected["bw_ghz"], rel=0.01)
    assert measured["f_low_mhz"] == pytest.approx(expected["f_low_mhz"], rel=0.01)
    turn = (measured["phase_deg"] - expected["phase_deg"] + 180) % 360 - 180
    assert abs(turn) < 0.5, (measured["phase_deg"], expected["phase_deg"])


@pytest.mark.parametrize("case", [FLAT, PEAKED, INVERTED, DOUBLED], ids=["flat", "peaked", "inverted", "doubled"])
def test_ac_figures_match_transfer_function(tmp_path, case):
    check_ac(measure(tmp_path, "ac", ac_netlist(case)), ac_expected(case))


def test_ac_inverted_output_reads_half_turn(tmp_path):
    upright = measure(subfolder(tmp_path, "upright"), "ac", ac_netlist(PEAKED))
    inverted = measure(subfolder(tmp_path, "inverted"), "ac", ac_netlist(INVERTED))
    assert abs(upright["phase_deg"]) < 5
    assert abs(inverted["phase_deg"]) > 175
    assert inverted["zt_dbohm"] == pytest.approx(upright["zt_dbohm"], abs=0.01)


def test_ac_double_resistance_adds_6_db(tmp_path):
    single = measure(subfolder(tmp_path, "single"), "ac", ac_netlist(PEAKED))
    double = measure(subfolder(tmp_path, "double"), "ac", ac_netlist(DOUBLED))
    assert double["zt_dbohm"] - single["zt_dbohm"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert double["bw_ghz"] == pytest.approx(single["bw_ghz"], rel=0.01)
    assert double["peaking_db"] == pytest.approx(single["peaking_db"], abs=0.05)


def test_ac_response_that_never_falls_gives_no_bandwidth(tmp_path):
    case = dict(PEAKED, capacitance=None)
    assert ac_expected(case)["bw_ghz"] is None
    _, output = simulate(tmp_path, "ac", ac_netlist(case))
    assert re.search(r"meas ac f_high .* failed", output), output
    assert not math.isfinite(figures(output).get("bw_ghz", math.nan)), output


def test_ac_without_high_pass_gives_no_low_corner(tmp_path):
    case = dict(PEAKED, couple=None)
    assert ac_expected(case)["f_low_mhz"] is None
    _, output = simulate(tmp_path, "ac", ac_netlist(case))
    assert re.search(r"meas ac f_low .* failed", output), output
    assert not math.isfinite(figures(output).get("f_low_mhz", math.nan)), output


# Peaking from a second-order coupling (Q = 1 at 200 kHz) sits below the 100 MHz reference.
LOW_BUMP = dict(FLAT, shunt=995.0, shunt_inductance=0.79e-3)

# A 500 MHz load pole dips under -3 dB and a Q = 6 tank at 6 GHz lifts the response back over it.
DIP = shunt_peaked(1e3, 0.01, 1 / (2 * math.pi * 1e3 * 0.5e9), 1e3,
                   tank=(15e-3, 1e3, 1e3 / (6 * 2 * math.pi * 6e9), 6 / (2 * math.pi * 6e9 * 1e3)))


def test_ac_cases_have_the_intended_shapes():
    flat, peaked = ac_expected(FLAT), ac_expected(PEAKED)
    assert flat["peaking_db"] < 0.01
    assert peaked["peaking_db"] == pytest.approx(1.5, abs=0.1)
    assert flat["bw_ghz"] < peaked["bw_ghz"]
    assert peaked["f_low_mhz"] < flat["f_low_mhz"]

    bump = ac_expected(LOW_BUMP)
    assert bump["peaking_db"] == pytest.approx(1.25, abs=0.1)
    assert bump["bw_ghz"] == pytest.approx(flat["bw_ghz"], rel=0.01)

    dip = ac_expected(DIP)
    assert dip["bw_ghz"] < 1
    assert dip["peaking_db"] > 2


def test_ac_peaking_below_reference_is_counted(tmp_path):
    expected = ac_expected(LOW_BUMP)
    measured = measure(tmp_path, "ac", ac_netlist(LOW_BUMP))
    assert measured["peaking_db"] == pytest.approx(expected["peaking_db"], abs=0.05)


def test_ac_bandwidth_ends_at_first_fall(tmp_path):
    expected = ac_expected(DIP)
    measured = measure(tmp_path, "ac", ac_netlist(DIP))
    assert measured["bw_ghz"] == pytest.approx(expected["bw_ghz"], rel=0.01)


# noise: resistors driven by the photocurrent, so the input noise is 4kT/R

def noise_netlist(resistance, differential=False):
    lines = [
        f"gplus 0 bufp opt 0 {RESPONSIVITY}",
        f"rplus bufp 0 {resistance}",
    ]
    if differential:
        lines += [f"gminus bufn 0 opt 0 {RESPONSIVITY}", f"rminus bufn 0 {resistance}"]
    else:
        lines.append("vquiet bufn 0 0")
    return inside_rx(lines)


def thermal_ua(resistance):
    return math.sqrt(4 * BOLTZMANN * KELVIN / resistance * NOISE_BAND_HZ) * 1e6


@pytest.mark.parametrize("resistance", [1e3, 4e3])
def test_noise_of_single_resistor(tmp_path, resistance):
    measured = measure(tmp_path, "noise", noise_netlist(resistance))
    assert measured["in_rms_ua"] == pytest.approx(thermal_ua(resistance), rel=0.01)


def test_noise_scales_as_inverse_root_of_resistance(tmp_path):
    low = measure(subfolder(tmp_path, "low"), "noise", noise_netlist(1e3))["in_rms_ua"]
    high = measure(subfolder(tmp_path, "high"), "noise", noise_netlist(4e3))["in_rms_ua"]
    assert low / high == pytest.approx(2.0, rel=0.01)


def test_noise_reads_both_outputs(tmp_path):
    # twice the signal and root two the noise, so a 1 kohm pair reads as a single 2 kohm
    measured = measure(tmp_path, "noise", noise_netlist(1e3, differential=True))
    assert measured["in_rms_ua"] == pytest.approx(thermal_ua(2e3), rel=0.01)


# offset: buffer outputs set from vopt, canceller inputs on a 4:1 divider inside xrx.xoffset

def offset_netlist(positive_mv, negative_mv, tap="fp"):
    return f"""vopt opt 0 dc 0.25
xrx opt sense
.subckt sense opt
vcommon common 0 0.6
eplus bufp common opt 0 {positive_mv / 250}
eminus bufn common opt 0 {negative_mv / 250}
xoffset bufp bufn divider
.ends
.subckt divider inp inn
rtopp inp {tap} 3k
rbottomp {tap} 0 1k
rtopn inn fn 3k
rbottomn fn 0 1k
.ends"""


@pytest.mark.parametrize("positive_mv, negative_mv", [(3.7, 0.0), (0.0, 12.5), (20.0, 8.0), (8.0, 20.0)])
def test_offset_of_either_sign(tmp_path, positive_mv, negative_mv):
    measured = measure(tmp_path, "offset", offset_netlist(positive_mv, negative_mv))
    assert measured["vos_mv"] == pytest.approx(abs(positive_mv - negative_mv), rel=1e-3)
    assert measured["ea_input_mv"] == pytest.approx((positive_mv - negative_mv) / 4, rel=1e-3)


def test_offset_without_canceller_node_fails(tmp_path):
    _, output = simulate(tmp_path, "offset", offset_netlist(3.7, 0.0, tap="tap"))
    assert "rror" in output, output
    assert "ea_input_mv" not in figures(output), output


# every bench needs both outputs

@pytest.mark.parametrize("bench, circuit, figure", [
    ("ac", ac_netlist(PEAKED), "zt_dbohm"),
    ("noise", noise_netlist(1e3, differential=True), "in_rms_ua"),
    ("offset", offset_netlist(3.7, 0.0), "vos_mv"),
], ids=["ac", "noise", "offset"])
@pytest.mark.parametrize("node", ["bufp", "bufn"])
def test_missing_output_node_fails(tmp_path, bench, circuit, figure, node):
    _, output = simulate(tmp_path, bench, re.sub(rf"\b{node}\b", "spare", circuit))
    assert "rror" in output, output
    assert figure not in figures(output), output


# tia_ac reuses the ac measures on the drawn core

def test_tia_ac_measures_are_those_of_ac():
    # the chain reads the buffer inside the top level, tia_ac reads the buffer it instantiates
    ac = control_block("ac").replace("v(xrx.bufp)", "v(outp)").replace("v(xrx.bufn)", "v(outn)").splitlines()
    tia = control_block("tia_ac").splitlines()
    assert [line for line in tia if line not in ac] == []
    assert "print bw_ghz" in tia and "meas ac f_high when zn=-3 fall=1 from=100e6 to=30e9" in tia
