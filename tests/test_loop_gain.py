# Known loops through the Tian probes of tia_loop and dc_loop, and the loop-gain arithmetic
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import loop_gain  # noqa: E402
import tia_loop  # noqa: E402

LoopError = loop_gain.LoopError


def two_pole_margin(gain, first_hz, second_hz):
    """Crossing frequency and phase margin of gain/((1 + s/p1)(1 + s/p2))."""
    a, b = 1 / first_hz**2, 1 / second_hz**2
    # (1 + a x)(1 + b x) = gain^2 in x = f^2
    x = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b)
    f = math.sqrt(x)
    return f, 180 - math.degrees(math.atan(f / first_hz) + math.atan(f / second_hz))


def band_pass_margins(gain, high_pass_hz, low_pass_hz):
    """Both unity crossings, low then high, of a two-pole loop behind two high-pass corners.

    With f -> 1/f the high-pass pair reads as a two-pole low-pass, so the low crossing
    comes from the same formula. The pairs sit four decades apart, which moves each
    answer by under 0.01 degree.
    """
    inverse_hz, low_pm = two_pole_margin(gain, 1 / high_pass_hz[0], 1 / high_pass_hz[1])
    return [(1 / inverse_hz, low_pm), two_pole_margin(gain, *low_pass_hz)]


# TIA stand-in: ideal two-pole core, crossed feedback through a resistor named rsil

RF = 1e3
CIN = 100e-15
CORE_POLE_HZ = 5e9
INPUT_POLE_HZ = 1 / (2 * math.pi * RF * CIN)

# port lists before and after the second stage gained its adjust inputs
PORTS = "vdd vss inp inn outp outn vbn"
ADJUST_PORTS = "vdd vss inp inn outp outn vbn adjp adjn"

# nets outside the stand-in, by port name
OUTSIDE = {"vss": "0", "vbn": "0", "adjp": "0", "adjn": "0"}


def high_pass(side, source, high_pass_hz, ports):
    """Two buffered RC high-pass sections; the second returns to adjp or adjn where the stand-in has them."""
    ground = f"adj{side}" if f"adj{side}" in ports.split() else "0"
    first, second = (1 / (2 * math.pi * 1e3 * corner) for corner in high_pass_hz)
    return f"""ea{side} a{side} 0 {source} 0 1
ca{side} a{side} b{side} {first}
rb{side} b{side} 0 1k
ec{side} c{side} 0 b{side} 0 1
cc{side} c{side} g{side} {second}
rg{side} g{side} {ground} 1k""", f"g{side}"


def fake_tia(gain, common_gain, flipped=False, ports=PORTS, high_pass_hz=None):
    """Core with outp = gain/2 (inp - inn) + common_gain (inp + inn)/2 behind one pole.

    high_pass_hz, a pair of corners, puts two high-pass sections behind the pole on each side.
    """
    rfa = "xrfa inn outp vss rsil w=0.5u l=61.5u" if flipped else "xrfa outp inn vss rsil w=0.5u l=61.5u"
    coupling = {"p": ("", "mp"), "n": ("", "mn")}
    if high_pass_hz:
        coupling = {side: high_pass(side, f"m{side}", high_pass_hz, ports) for side in "pn"}
    return f"""* tia stand-in
.subckt tia {ports}
gdp 0 mp inp inn {gain / 2e3}
gcp 0 mp inp 0 {common_gain / 2e3}
gcp2 0 mp inn 0 {common_gain / 2e3}
rmp mp 0 1k
cmp mp 0 {1 / (2 * math.pi * 1e3 * CORE_POLE_HZ)}
gdn 0 mn inn inp {gain / 2e3}
gcn 0 mn inp 0 {common_gain / 2e3}
gcn2 0 mn inn 0 {common_gain / 2e3}
rmn mn 0 1k
cmn mn 0 {1 / (2 * math.pi * 1e3 * CORE_POLE_HZ)}
{coupling["p"][0]}
{coupling["n"][0]}
eop outp 0 {coupling["p"][1]} 0 1
eon outn 0 {coupling["n"][1]} 0 1
{rfa}
xrfb outn inp vss rsil w=0.5u l=61.5u
cinp inp 0 {CIN}
cinn inn 0 {CIN}
.ends tia
"""


IDEAL_RSIL = f""".subckt rsil a b sub w=1u l=1u
r1 a b {RF}
.ends rsil
"""


def run_tia_stand_in(folder, gain, common_gain, flipped=False, ports=PORTS, high_pass_hz=None):
    probed = tia_loop.break_feedback(fake_tia(gain, common_gain, flipped, ports, high_pass_hz))
    nets = " ".join(OUTSIDE.get(port, port) for port in ports.split())
    deck = (f"* tia_loop probes on a known loop\n{IDEAL_RSIL}{probed}"
            f"xtia {nets} tia\nvdd vdd 0 1.2\n"
            f"{tia_loop.control_block('xtia', tia_loop.SWEEP, 'known')}.end\n")
    (folder / "known.cir").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    tia_loop.run_ngspice(str(folder), "known.cir", tia_loop.outputs("known"))
    return tia_loop.figures(str(folder), "known")


@pytest.mark.parametrize("ports", [PORTS, ADJUST_PORTS])
@pytest.mark.parametrize("flipped", [False, True])
def test_tia_probes_give_the_known_margin(tmp_path, flipped, ports):
    values = run_tia_stand_in(tmp_path, 10, 0.6, flipped, ports)
    crossing_hz, pm_deg = two_pole_margin(10, INPUT_POLE_HZ, CORE_POLE_HZ)
    assert values["pm_deg"] == pytest.approx(pm_deg, abs=0.2)
    assert values["crossing_ghz"] == pytest.approx(crossing_hz / 1e9, rel=0.01)
    assert values["cm_gain"] == pytest.approx(0.6, rel=1e-3)


# A pair of equal corners leaves the low crossing the worse, 36.9 against 42.5 degrees,
# and corners a decade apart leave it at 59.3, so the high one is the worse.
@pytest.mark.parametrize("high_pass_hz, worse", [((100e3, 100e3), "low"), ((200e3, 20e3), "high")])
def test_band_pass_loop_reads_the_worse_crossing(tmp_path, high_pass_hz, worse):
    values = run_tia_stand_in(tmp_path, 10, 0.6, ports=ADJUST_PORTS, high_pass_hz=high_pass_hz)
    expected = band_pass_margins(10, high_pass_hz, (INPUT_POLE_HZ, CORE_POLE_HZ))
    assert abs(expected[0][1] - expected[1][1]) > 5
    crossing_hz, pm_deg = min(expected, key=lambda item: item[1])
    assert crossing_hz == expected[0 if worse == "low" else 1][0]
    assert values["pm_deg"] == pytest.approx(pm_deg, abs=0.2)
    assert values["crossing_ghz"] == pytest.approx(crossing_hz / 1e9, rel=0.01)

    # both crossings, each at its own margin
    frequency, gain = loop_gain.load(str(tmp_path / "known_differential_voltage.txt"),
                                     str(tmp_path / "known_differential_current.txt"))
    found = loop_gain.crossings(frequency, gain)
    assert len(found) == 2
    for (found_hz, found_pm), (known_hz, known_pm) in zip(found, expected):
        assert found_hz == pytest.approx(known_hz, rel=0.01)
        assert found_pm == pytest.approx(known_pm, abs=0.2)


def test_margin_answer_moves_with_the_gain():
    # the known answers above differ enough to catch a factor of 2 in the loop gain
    assert two_pole_margin(20, INPUT_POLE_HZ, CORE_POLE_HZ)[1] < two_pole_margin(10, INPUT_POLE_HZ, CORE_POLE_HZ)[1] - 5
    assert two_pole_margin(5, INPUT_POLE_HZ, CORE_POLE_HZ)[1] > two_pole_margin(10, INPUT_POLE_HZ, CORE_POLE_HZ)[1] + 5


def test_tia_loop_under_unity_has_no_margin(tmp_path):
    with pytest.raises(LoopError, match="never crosses unity"):
        run_tia_stand_in(tmp_path, 0.5, 0.2)


def test_broken_deck_fails(tmp_path):
    (tmp_path / "bad.cir").write_text("* broken\nr1 a\n.control\nac dec 10 1 10\n.endc\n.end\n")
    with pytest.raises(LoopError):
        tia_loop.run_ngspice(str(tmp_path), "bad.cir", tia_loop.outputs("bad"))


def test_deck_that_writes_nothing_fails(tmp_path):
    (tmp_path / "quiet.cir").write_text("* no output\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nop\n.endc\n.end\n")
    with pytest.raises(LoopError, match="wrote no"):
        tia_loop.run_ngspice(str(tmp_path), "quiet.cir", tia_loop.outputs("quiet"))


# finding the feedback resistors

def test_probes_go_between_resistor_and_input():
    probed = tia_loop.break_feedback(fake_tia(10, 0))
    assert "xrfa outp tian_inn vss rsil" in probed
    assert "xrfb outn tian_inp vss rsil" in probed
    assert "vtian_a tian_inn inn dc 0 ac 0" in probed
    assert "itian_b 0 tian_inp dc 0 ac 0" in probed
    assert probed.index("vtian_a") < probed.index(".ends")


@pytest.mark.parametrize("ports", [PORTS, ADJUST_PORTS])
def test_flat_extracted_names_and_continuations(ports):
    netlist = (f".SUBCKT tia {ports}\nXR5 INN outp VSS\n+ rsil w=0.5u l=61.5u\n"
               "XR2 outn inp vss rsil w=0.5u l=61.5u\nXR9 outp vdd vss rsil w=1u l=2u\n.ENDS\n")
    probed = tia_loop.break_feedback(netlist)
    assert "XR5 tian_inn outp VSS rsil w=0.5u l=61.5u" in probed
    assert "XR9 outp vdd vss rsil w=1u l=2u" in probed


def test_missing_resistor_fails():
    netlist = fake_tia(10, 0).replace("xrfb outn inp vss rsil", "xrfb outn inp vss rppd")
    with pytest.raises(LoopError, match="0 rsil devices between outn and inp"):
        tia_loop.break_feedback(netlist)


def test_doubled_resistor_fails():
    netlist = fake_tia(10, 0).replace("xrfb outn", "xrfc outp inn vss rsil w=1u l=1u\nxrfb outn")
    with pytest.raises(LoopError, match="2 rsil devices between outp and inn"):
        tia_loop.break_feedback(netlist)


def test_missing_subcircuit_fails():
    with pytest.raises(LoopError, match="no complete .subckt tia"):
        tia_loop.break_feedback(".subckt buffer a b\n.ends\n")


# dc_loop: the deck's own probes and control block around a known differential loop

def dc_loop_parts():
    with open(os.path.join(ROOT, "benches", "dc_loop.sp")) as handle:
        text = handle.read()
    probes = re.findall(r"^[vi]tian_\w+ .*$", text, re.MULTILINE)
    blocks = re.findall(r"^\.control\b.*?^\.endc\b", text, re.MULTILINE | re.DOTALL)
    assert len(probes) == 4 and len(blocks) == 1
    return "\n".join(probes), blocks[0]


def dc_loop_post(folder):
    with open(os.path.join(ROOT, "signoff", "serlux.toml"), "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    command = benches["dc_loop"]["post"].split()
    assert command[0] == "python3"
    command = command[1:]
    return subprocess.run([sys.executable, os.path.join(ROOT, command[0])] + command[1:], capture_output=True,
                          text=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=60)


SENSE_POLE_HZ = 10e3
AMPLIFIER_POLE_HZ = 300e3
OUTPUT_OHM = 100
SENSE_OHM = 900


def known_offset_loop(gain):
    """Sense filter, amplifier pole and output resistance, all ideal, per side."""
    sides = []
    for side, other in (("p", "n"), ("n", "p")):
        sides.append(f"""rin_{side} sense_{side} 0 {SENSE_OHM}
gf_{side} 0 f_{side} sense_{side} 0 1m
rf_{side} f_{side} 0 1k
cf_{side} f_{side} 0 {1 / (2 * math.pi * 1e3 * SENSE_POLE_HZ)}
ga_{side} 0 a_{side} f_{other} f_{side} {gain / 2e3}
ra_{side} a_{side} 0 1k
ca_{side} a_{side} 0 {1 / (2 * math.pi * 1e3 * AMPLIFIER_POLE_HZ)}
eo_{side} src_{side} 0 a_{side} 0 1
ro_{side} src_{side} buf{side} {OUTPUT_OHM}""")
    return "\n".join(sides)


def run_offset_loop(folder, gain):
    probes, control = dc_loop_parts()
    deck = f"* dc_loop probes on a known loop\n{known_offset_loop(gain)}\n{probes}\n{control}\n.end\n"
    (folder / "known.cir").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    names = ["dc_loop_voltage.txt", "dc_loop_current.txt"]
    tia_loop.run_ngspice(str(folder), "known.cir", names)
    return dc_loop_post(folder)


def test_dc_loop_gives_the_known_margin(tmp_path):
    result = run_offset_loop(tmp_path, 40)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    loop = 40 * SENSE_OHM / (SENSE_OHM + OUTPUT_OHM)
    crossing_hz, pm_deg = two_pole_margin(loop, SENSE_POLE_HZ, AMPLIFIER_POLE_HZ)
    assert float(figures["pm_deg"]) == pytest.approx(pm_deg, abs=0.2)
    assert float(figures["crossing_hz"]) == pytest.approx(crossing_hz, rel=0.01)


def test_dc_loop_under_unity_prints_no_margin(tmp_path):
    result = run_offset_loop(tmp_path, 0.8)
    assert result.returncode != 0
    assert "never crosses unity" in result.stderr
    assert "pm_deg" not in result.stdout


# the arithmetic on synthetic sweeps

FREQUENCY = numpy.logspace(3, 11, 81)


def synthetic(magnitude, phase_deg):
    return numpy.asarray(magnitude) * numpy.exp(1j * numpy.radians(phase_deg))


def three_crossings(first_pm, last_pm):
    """|T| crosses unity near 1e5 (down), 1e7 (up) and 1e9 Hz (down)."""
    magnitude = numpy.where(FREQUENCY < 1e5, 3.0, numpy.where(FREQUENCY < 1e7, 0.3, numpy.where(FREQUENCY < 1e9, 3.0, 0.3)))
    phase = numpy.where(FREQUENCY < 1e8, first_pm - 180.0, last_pm - 180.0)
    return synthetic(magnitude, phase)


@pytest.mark.parametrize("first_pm, last_pm", [(30.0, 80.0), (80.0, 30.0)])
def test_worst_crossing_is_taken_in_either_order(first_pm, last_pm):
    found = loop_gain.crossings(FREQUENCY, three_crossings(first_pm, last_pm))
    assert len(found) == 3
    crossing_hz, pm = loop_gain.margin(FREQUENCY, three_crossings(first_pm, last_pm))
    assert pm == pytest.approx(30.0)
    assert (crossing_hz < 1e8) == (first_pm < last_pm)


@pytest.mark.parametrize("low, high", [(0.72, 0.86), (0.86, 0.72)])
def test_peak_is_taken_in_either_order(low, high):
    magnitude = numpy.where(FREQUENCY < 1e7, low, high)
    value, where_hz = loop_gain.peak(FREQUENCY, synthetic(magnitude, 180.0))
    assert value == pytest.approx(0.86)
    assert (where_hz < 1e7) == (low > high)


def test_margin_beyond_180_reads_negative():
    # phase past -180 at the crossing: unstable, so the margin must not wrap to a positive number
    magnitude = numpy.where(FREQUENCY < 3e10, 5.0, 0.2)
    phase = numpy.linspace(0, -200, len(FREQUENCY))
    crossing_hz, pm = loop_gain.margin(FREQUENCY, synthetic(magnitude, phase))
    assert pm < 0


def test_sign_of_the_loop_gain():
    # 1 kohm source side whose open-circuit voltage is -A times the probe node, which
    # draws no current: T = +A
    a = 4.0
    v_voltage = numpy.full(len(FREQUENCY), 1 / (1 + a), complex)
    i_voltage = numpy.zeros(len(FREQUENCY), complex)
    v_current = numpy.full(len(FREQUENCY), 1e3 / (1 + a), complex)
    i_current = numpy.full(len(FREQUENCY), -1.0, complex)
    gain = loop_gain.tian((v_voltage, i_voltage), (v_current, i_current))
    assert numpy.allclose(gain, a)


# missing or garbled ngspice output

def write_run(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def good_rows(count=20):
    return [[f, 0.5, 0.1, f, 0.01, -0.02] for f in numpy.logspace(3, 6, count)]


def test_good_file_reads(tmp_path):
    write_run(tmp_path / "run.txt", good_rows())
    frequency, v, i = loop_gain.read_run(str(tmp_path / "run.txt"))
    assert len(frequency) == 20 and v[0] == pytest.approx(0.5 + 0.1j) and i[0] == pytest.approx(0.01 - 0.02j)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="no such file"):
        loop_gain.read_run(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("damage", ["columns", "text", "nan", "short", "order", "frequency"])
def test_garbled_file_fails(tmp_path, damage):
    rows = good_rows()
    lines = [" ".join(f"{value:.8e}" for value in row) for row in rows]
    if damage == "columns":
        lines[5] = " ".join(lines[5].split()[:5])
    elif damage == "text":
        lines[5] = lines[5].replace(lines[5].split()[1], "garbage", 1)
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[1], "nan", 1)
    elif damage == "short":
        lines = lines[:5]
    elif damage == "order":
        lines[5], lines[6] = lines[6], lines[5]
    elif damage == "frequency":
        fields = lines[5].split()
        fields[3] = "1.0e9"
        lines[5] = " ".join(fields)
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError):
        loop_gain.read_run(str(tmp_path / "run.txt"))


def test_runs_of_different_sweeps_fail(tmp_path):
    write_run(tmp_path / "v.txt", good_rows(20))
    write_run(tmp_path / "i.txt", good_rows(21))
    with pytest.raises(LoopError, match="different sweeps"):
        loop_gain.load(str(tmp_path / "v.txt"), str(tmp_path / "i.txt"))


def test_command_fails_on_missing_output(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "loop_gain.py"), "margin", "--voltage",
                             "v.txt", "--current", "i.txt", "--name", "pm_deg", "--dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
