"""Real-number model: its fit, its runs and the figures taken from them."""
import math
import os
import shutil
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_fit  # noqa: E402
import model_long  # noqa: E402
import model_run  # noqa: E402
import prbs  # noqa: E402

# One pole at 200 MHz: RF 1 kohm, C_in 1.5915 pF and a core gain of 1 give (1 + A)/(2 pi RF C).
# The detector's and the stages' poles sit at 160 and 50 GHz, the coupling's corner near
# 0.04 Hz, and the offset loop is off.
ONE_POLE = {"tau_transit": 1e-12, "cj": 1e-15, "rs": 1000.0, "c_in": 1.5915e-12, "c_cross": 0.0,
            "rf": 1000.0, "a1": 1.0, "f1": 50e9, "c_couple": 1e-9, "c_gate": 0.0, "c_gate_cross": 0.0,
            "r_bias": 1e9, "r_adjust": 1e9, "a2": 1.0, "r2": 0.0, "f2": 50e9, "a_buffer": 1.0,
            "f_buffer": 50e9, "g_offset": 0.0, "f_offset_a": 1e3, "f_offset_b": 1e6, "noise_density": 0.0,
            "i_inject": 25e-6, "slicer_offset": 0.0}
POLE_HZ = 2.0 / (2 * math.pi * 1000.0 * 1.5915e-12)

# The coupled stage inside the loop: a core gain of 7 around 2.4 pF into 30 + 20 kohm puts the
# low corner at 1/(2 pi (Rb + Ra) Cc (1 + A)), and the mid band at RF A/(1 + A). The input
# node's pole sits near 6.4 GHz.
COUPLED = dict(ONE_POLE, c_in=0.2e-12, c_couple=2.4e-12, r_bias=30e3, r_adjust=20e3, a2=7.0)
COUPLED_LOW_HZ = 1.0 / (2 * math.pi * 50e3 * 2.4e-12 * 8.0)


def one_pole_bandwidth(pole_hz, reference_hz=100e6):
    """-3 dB below the level at the reference, for 1/(1 + jf/fp)."""
    return pole_hz * math.sqrt(10 ** 0.3 * (1 + (reference_hz / pole_hz) ** 2) - 1)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return model_run.build(str(tmp_path_factory.mktemp("model")))


def write(tmp_path, parameters, name="model.params"):
    path = str(tmp_path / name)
    model_fit.write_parameters(path, parameters, "test")
    return path


# bandwidth and low corner from a response

def test_bandwidth_of_one_pole():
    frequency = numpy.linspace(1e6, 50e9, 50000)
    spectrum = 1 / (1 + 1j * frequency / 3e9)
    assert model_run.bandwidth(frequency, spectrum) == pytest.approx(one_pole_bandwidth(3e9), rel=1e-3)


def test_bandwidth_refers_to_100_mhz():
    # a 6 dB shelf below 100 MHz must not move the figure
    frequency = numpy.linspace(1e6, 50e9, 50000)
    shelf = numpy.where(frequency < 50e6, 2.0, 1.0)
    spectrum = shelf / (1 + 1j * frequency / 3e9)
    assert model_run.bandwidth(frequency, spectrum) == pytest.approx(one_pole_bandwidth(3e9), rel=1e-3)


def test_bandwidth_fails_without_a_fall():
    frequency = numpy.linspace(1e6, 50e9, 1000)
    with pytest.raises(model_run.ModelError):
        model_run.bandwidth(frequency, numpy.ones_like(frequency))


def test_low_corner_of_one_zero():
    # s/(s + wL) with wL at 150 kHz and a 3 GHz pole far above the reference
    frequency = sweep()
    spectrum = (1j * frequency / 150e3) / (1 + 1j * frequency / 150e3) / (1 + 1j * frequency / 3e9)
    assert model_run.low_corner(frequency, spectrum) == pytest.approx(150e3, rel=2e-3)


def test_low_corner_fails_without_a_rise():
    frequency = sweep()
    with pytest.raises(model_run.ModelError):
        model_run.low_corner(frequency, numpy.ones_like(frequency))
    with pytest.raises(model_run.ModelError):
        model_run.low_corner(frequency[frequency > 50e3], numpy.ones(numpy.sum(frequency > 50e3)))


def test_spectrum_of_block_sums():
    # sums of a^n have the transform 1/(1 - a exp(-jw T))
    block_s = 1e-10
    sums = 0.999 ** numpy.arange(20000)
    frequency = numpy.array([1e4, 1e6, 1e8])
    expected = 1 / (1 - 0.999 * numpy.exp(-2j * math.pi * frequency * block_s))
    assert numpy.allclose(model_run.spectrum_at(sums, block_s, frequency), expected, rtol=1e-6)


# the model in Verilator

def test_model_one_pole_bandwidth(binary, tmp_path):
    path = write(tmp_path, ONE_POLE)
    impulse = model_run.simulate(str(tmp_path), binary, path, "impulse", str(tmp_path / "impulse.txt"),
                                 {"samples": model_run.IMPULSE_SAMPLES})
    bandwidth = model_run.bandwidth(*model_run.response(impulse))
    assert bandwidth == pytest.approx(one_pole_bandwidth(POLE_HZ), rel=0.01)


def test_model_one_pole_gain(binary, tmp_path):
    # A = 1, so the low-frequency transimpedance is RF/2, per 50 uA of light
    path = write(tmp_path, ONE_POLE)
    impulse = model_run.simulate(str(tmp_path), binary, path, "impulse", str(tmp_path / "impulse.txt"),
                                 {"samples": model_run.IMPULSE_SAMPLES})
    frequency, spectrum = model_run.response(impulse)
    level = abs(numpy.interp(5e6, frequency, numpy.abs(spectrum)))
    assert level / 50e-6 == pytest.approx(500.0, rel=0.01)


def test_model_noise_level(binary, tmp_path):
    # white current of density S through a one-pole transimpedance Z0: S Z0^2 (pi/2) fp
    density = 2e-12
    path = write(tmp_path, dict(ONE_POLE, noise_density=density))
    bits = str(tmp_path / "dark.bits")
    model_long.write_bits(bits, [0] * 20000)
    values = model_run.simulate(str(tmp_path), binary, path, "pattern", str(tmp_path / "dark.txt"),
                                {"bits": bits, "high_mw": 0.0, "low_mw": 0.0, "bit_ps": 100, "edge_ps": 20,
                                 "every": 1, "start_ps": 1000})
    expected = density * 500.0 * math.sqrt(math.pi / 2 * POLE_HZ)
    assert numpy.std(values) == pytest.approx(expected, rel=0.1)


def test_model_coupled_low_corner(binary, tmp_path):
    path = write(tmp_path, COUPLED)
    sums = model_run.simulate(str(tmp_path), binary, path, "impulse", str(tmp_path / "impulse.txt"),
                              {"samples": model_run.LOW_SAMPLES, "every": model_run.LOW_EVERY})
    frequency = sweep()
    frequency = frequency[frequency <= 200e6]
    spectrum = model_run.spectrum_at(sums, model_run.LOW_EVERY * model_run.STEP_S, frequency)
    assert model_run.low_corner(frequency, spectrum) == pytest.approx(COUPLED_LOW_HZ, rel=0.02)
    level = numpy.interp(100e6, frequency, numpy.abs(spectrum))
    assert level / 50e-6 == pytest.approx(1000.0 * 7.0 / 8.0, rel=0.01)


@pytest.mark.parametrize("g_offset", [0.0, -1e-4])
def test_model_settles_with_rf_current_at_the_second_load(binary, tmp_path, g_offset):
    # 1 mW held: RF's 50 uA gives -R2 I at the output, which the canceller, acting through
    # Ra on the gates, divides by 1 + T0 with T0 = -G Ra A2 A_buffer (14 here)
    parameters = dict(COUPLED, r2=200.0, g_offset=g_offset)
    bits = str(tmp_path / "lit.bits")
    model_long.write_bits(bits, [1] * 20000)
    values = model_run.simulate(str(tmp_path), binary, write(tmp_path, parameters), "pattern",
                                str(tmp_path / "lit.txt"),
                                {"bits": bits, "high_mw": 1.0, "low_mw": 1.0, "bit_ps": 100, "edge_ps": 20,
                                 "every": 1000, "start_ps": 0})
    loop_gain = -g_offset * 20e3 * 7.0
    expected = -200.0 * 50e-6 / (1 + loop_gain)
    assert len(values) > 900
    assert values[0] == pytest.approx(expected, rel=1e-3)
    assert values[-1] == pytest.approx(expected, rel=1e-3)


def test_model_pattern_in_microvolts(binary, tmp_path):
    # the same bits and noise in both modes, whole microvolts against eight digits
    path = write(tmp_path, dict(COUPLED, noise_density=2e-12))
    bits = str(tmp_path / "prbs.bits")
    model_long.write_bits(bits, prbs.prbs31(2 ** 31 - 1, 300))
    stimulus = {"bits": bits, "high_mw": 0.5, "low_mw": 0.0, "bit_ps": 100, "edge_ps": 20, "every": 5,
                "start_ps": 0}
    volts = model_run.simulate(str(tmp_path), binary, path, "pattern", str(tmp_path / "volts.txt"), stimulus)
    microvolts = model_run.simulate(str(tmp_path), binary, path, "pattern_uv", str(tmp_path / "uv.txt"), stimulus)
    assert len(volts) == len(microvolts) == 300 * 10 - 1
    assert numpy.ptp(volts) > 10e-3
    assert numpy.array_equal(microvolts, numpy.round(microvolts))
    assert numpy.abs(microvolts * 1e-6 - volts).max() <= 0.5e-6 + 1e-9


def test_model_fails_without_its_file(binary, tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.simulate(str(tmp_path), binary, str(tmp_path / "none.params"), "impulse",
                           str(tmp_path / "impulse.txt"), {"samples": 100})


def test_model_fails_on_a_missing_parameter(binary, tmp_path):
    parameters = dict(ONE_POLE)
    del parameters["rf"]
    with pytest.raises(model_run.ModelError):
        model_run.simulate(str(tmp_path), binary, write(tmp_path, parameters), "impulse",
                           str(tmp_path / "impulse.txt"), {"samples": 100})


def test_model_fails_on_an_unknown_parameter(binary, tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.simulate(str(tmp_path), binary, write(tmp_path, dict(ONE_POLE, rfx=1.0)), "impulse",
                           str(tmp_path / "impulse.txt"), {"samples": 100})


# the fit, on data made from the model's own equations

def synthetic(parameters, frequency):
    """Probe voltages and the canceller's current of the model's equations, per 1 mW of light.

    The unknowns at each frequency are v_in, v_gate, v_adjust and v_tia, in the rows of the
    input, gate, adj and second-stage equations.
    """
    p = parameters
    s = 2j * math.pi * frequency
    transit = model_fit.RESPONSIVITY / (1 + s * p["tau_transit"])
    norton = transit / (1 + s * p["rs"] * p["cj"])
    junction = s * p["cj"] / (1 + s * p["rs"] * p["cj"])
    first = p["a1"] / (1 + s / (2 * math.pi * p["f1"]))
    buffer = p["a_buffer"] / (1 + s / (2 * math.pi * p["f_buffer"]))
    loop = p["g_offset"] / ((1 + s / (2 * math.pi * p["f_offset_a"])) * (1 + s / (2 * math.pi * p["f_offset_b"])))
    g_bias, g_adjust, g_feedback = 1 / p["r_bias"], 1 / p["r_adjust"], 1 / p["rf"]

    matrix = numpy.zeros((len(frequency), 4, 4), dtype=complex)
    vector = numpy.zeros((len(frequency), 4), dtype=complex)
    matrix[:, 0, 0] = junction + s * p["c_in"] - s * p["c_cross"] * first + g_feedback
    matrix[:, 0, 3] = g_feedback
    vector[:, 0] = norton
    matrix[:, 1, 0] = s * p["c_couple"] * first
    matrix[:, 1, 1] = -s * (p["c_couple"] + p["c_gate"]) - g_bias
    matrix[:, 1, 2] = g_bias
    matrix[:, 1, 3] = s * p["c_gate_cross"]
    matrix[:, 2, 1] = g_bias
    matrix[:, 2, 2] = -g_bias - g_adjust
    matrix[:, 2, 3] = loop * buffer
    matrix[:, 3, 0] = p["r2"] * g_feedback
    matrix[:, 3, 1] = -p["a2"]
    matrix[:, 3, 3] = 1 + s / (2 * math.pi * p["f2"]) + p["r2"] * g_feedback
    v_in, v_gate, v_adjust, v_tia = numpy.linalg.solve(matrix, vector[:, :, None])[:, :, 0].T

    return {"input": v_in, "first": first * v_in, "gate": v_gate, "coupling": first * v_in - v_gate,
            "adjust": v_adjust, "tia": v_tia, "buffer": buffer * v_tia, "offset": loop * buffer * v_tia}


CHAIN = {"tau_transit": 29.85e-12, "cj": 80e-15, "rs": 100.0, "c_in": 75e-15, "c_cross": -17e-15, "rf": 690.0,
         "a1": 3.6, "f1": 4.65e9, "c_couple": 2.4e-12, "c_gate": 78e-15, "c_gate_cross": -3.6e-15,
         "r_bias": 36e3, "r_adjust": 24e3, "a2": 1.7, "r2": 171.0, "f2": 7.1e9, "a_buffer": 2.1,
         "f_buffer": 11.5e9, "g_offset": -1e-4, "f_offset_a": 6.2e3, "f_offset_b": 1.6e6}


def sweep():
    return 10 ** numpy.arange(3, math.log10(30e9), 1 / 40)


def test_fit_recovers_the_equations():
    frequency = sweep()
    element = {"rs": CHAIN["rs"], "cj": CHAIN["cj"], "rtr": 1000.0, "ctr": CHAIN["tau_transit"] / 1000.0}
    parameters, residuals = model_fit.fit(frequency, synthetic(CHAIN, frequency), element)
    for name, value in CHAIN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-3), name
    assert max(residuals.values()) < 1e-4


def test_fit_sees_a_halved_rf():
    frequency = sweep()
    element = {"rs": CHAIN["rs"], "cj": CHAIN["cj"], "rtr": 1000.0, "ctr": CHAIN["tau_transit"] / 1000.0}
    parameters, _ = model_fit.fit(frequency, synthetic(dict(CHAIN, rf=425.0), frequency), element)
    assert parameters["rf"] == pytest.approx(425.0, rel=1e-3)


def test_fit_sees_the_coupling_corner_move():
    # a shorter gate-bias resistor and a smaller capacitor, as a redrawn coupling would give
    frequency = sweep()
    element = {"rs": CHAIN["rs"], "cj": CHAIN["cj"], "rtr": 1000.0, "ctr": CHAIN["tau_transit"] / 1000.0}
    changed = dict(CHAIN, r_bias=18e3, c_couple=1.2e-12)
    parameters, _ = model_fit.fit(frequency, synthetic(changed, frequency), element)
    assert parameters["r_bias"] == pytest.approx(18e3, rel=1e-3)
    assert parameters["c_couple"] == pytest.approx(1.2e-12, rel=1e-3)
    assert parameters["r_adjust"] == pytest.approx(24e3, rel=1e-3)


@pytest.mark.parametrize("probe", ["tia", "offset"])
def test_fit_refuses_a_sign_slip(probe):
    # the feedback made positive cannot fit a positive RF, and a canceller current of the
    # wrong sign cannot fit positive resistors at adj
    frequency = sweep()
    element = {"rs": CHAIN["rs"], "cj": CHAIN["cj"], "rtr": 1000.0, "ctr": CHAIN["tau_transit"] / 1000.0}
    probes = synthetic(CHAIN, frequency)
    probes[probe] = -probes[probe]
    with pytest.raises(model_fit.FitError):
        model_fit.fit(frequency, probes, element)


def test_fit_of_the_recorded_chain():
    # the schematic chain at tt: Cc is the drawn 2.4 pF, and the model's equations with the
    # fitted values follow the chain from 1 kHz to 8 GHz, low corner and bandwidth included
    frequency, probes = model_fit.read_probes(os.path.join(ROOT, "tests", "cases", "model_probes_tt.txt"))
    element = {"rs": 100.0, "cj": 80e-15, "rtr": 1000.0, "ctr": 29.847e-15}
    parameters, residuals = model_fit.fit(frequency, probes, element)
    assert parameters["c_couple"] == pytest.approx(2.4e-12, rel=0.01)
    assert max(residuals.values()) < 0.05
    model = synthetic(parameters, frequency)["buffer"]
    chain = probes["buffer"]
    band = frequency <= 8e9
    assert numpy.max(numpy.abs(model[band] / chain[band] - 1)) < 0.05
    assert model_run.low_corner(frequency, model) == pytest.approx(model_run.low_corner(frequency, chain), rel=0.03)
    assert model_run.bandwidth(frequency, model) == pytest.approx(model_run.bandwidth(frequency, chain), rel=0.02)


def write_probes(path, frequency, probes):
    with open(path, "w") as handle:
        for k, f in enumerate(frequency):
            fields = []
            for name, _ in model_fit.PROBES:
                fields += [f, probes[name][k].real, probes[name][k].imag]
            handle.write(" ".join(f"{value:.9e}" for value in fields) + "\n")


def test_probe_file_round_trip(tmp_path):
    frequency = sweep()
    probes = synthetic(CHAIN, frequency)
    write_probes(tmp_path / "probes.txt", frequency, probes)
    read_frequency, read = model_fit.read_probes(str(tmp_path / "probes.txt"))
    assert numpy.allclose(read_frequency, frequency, rtol=1e-8)
    assert numpy.allclose(read["tia"], probes["tia"], rtol=1e-6)


def test_probe_file_garbled(tmp_path):
    frequency = sweep()
    write_probes(tmp_path / "probes.txt", frequency, synthetic(CHAIN, frequency))
    lines = (tmp_path / "probes.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "probes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_probes(str(tmp_path / "probes.txt"))


def test_probe_file_of_the_old_layout(tmp_path):
    # five probes, as written before the gates and adj were probed
    frequency = sweep()
    probes = synthetic(CHAIN, frequency)
    with open(tmp_path / "probes.txt", "w") as handle:
        for k, f in enumerate(frequency):
            fields = []
            for name in ("input", "first", "tia", "buffer", "offset"):
                fields += [f, probes[name][k].real, probes[name][k].imag]
            handle.write(" ".join(f"{value:.9e}" for value in fields) + "\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_probes(str(tmp_path / "probes.txt"))


def test_probe_file_missing(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_probes(str(tmp_path / "none.txt"))


def test_detector_values_from_the_bench_model():
    element = model_fit.detector(os.path.join(ROOT, model_fit.PHOTODIODE), {})
    assert element["rs"] == pytest.approx(100.0)
    assert element["cj"] == pytest.approx(80e-15)
    assert element["rtr"] * element["ctr"] == pytest.approx(1e3 * 29.847e-15)
    assert model_fit.detector(os.path.join(ROOT, model_fit.PHOTODIODE), {"rs": 250.0})["rs"] == 250.0


def test_probed_top_moves_only_the_canceller_outputs():
    text = open(os.path.join(ROOT, model_fit.TOP)).read()
    probed = model_fit.probed_top(text)
    assert "xoffset vdd vss bufp bufn offsetp offsetn vbn dc_offset" in probed
    assert "voffsetp offsetp adjp 0" in probed and "voffsetn offsetn adjn 0" in probed
    assert "xtia vdd vss pd pd_dummy tiap tian vbn adjp adjn tia" in probed
    with pytest.raises(model_fit.FitError):
        model_fit.probed_top(text.replace("xoffset", "xcanceller"))


def test_probed_top_refuses_the_canceller_at_the_inputs():
    text = open(os.path.join(ROOT, model_fit.TOP)).read()
    old = text.replace("xoffset vdd vss bufp bufn adjp adjn vbn dc_offset",
                       "xoffset vdd vss bufp bufn pd pd_dummy vbn dc_offset")
    assert old != text
    with pytest.raises(model_fit.FitError):
        model_fit.probed_top(old)


# long runs

def test_noise_density_over_the_band():
    assert model_long.noise_density(2e-6, (0.0, 4e9)) == pytest.approx(2e-6 / math.sqrt(4e9))


def test_noise_figure_read(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: noise\nin_rms_ua = 1.8804\n")
    assert model_long.noise_figure(str(tmp_path)) == pytest.approx(1.8804e-6)


@pytest.mark.parametrize("text", ["in_rms_ua = 1.8\nin_rms_ua = 1.9\n", "in_rms_ua = nan\n", "nothing\n",
                                  "in_rms_ua = -1\n"])
def test_noise_figure_refused(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(model_long.LongError):
        model_long.noise_figure(str(tmp_path))


def test_noise_figure_missing(tmp_path):
    with pytest.raises(model_long.LongError):
        model_long.noise_figure(str(tmp_path))


@pytest.mark.parametrize("shift", [0, 3, 90])
def test_eye_of_a_known_wave(shift):
    # levels +-10 mV, a 2 mV dip in the first and last fifth of each UI
    pattern = prbs.prbs7(1, 127)
    ui = 25
    wave = numpy.roll(2.0 * numpy.array(pattern, dtype=float) - 1.0, shift) * 10e-3
    profile = numpy.ones(ui)
    profile[:5] = profile[-5:] = 0.8
    values = (wave[:, None] * profile[None, :]).ravel()
    height, width, agreement = model_long.eye_figures(values, pattern, ui, 4e-12)
    assert height == pytest.approx(20e-3)
    assert agreement == pytest.approx(1.0)


def test_eye_of_an_inverted_wave_is_not_open():
    pattern = prbs.prbs7(1, 127)
    wave = -(2.0 * numpy.array(pattern, dtype=float) - 1.0) * 10e-3
    values = numpy.repeat(wave, 25)
    height, _, agreement = model_long.eye_figures(values, pattern, 25, 4e-12)
    assert height <= 0 or agreement < 0


def test_eye_needs_a_whole_period():
    pattern = prbs.prbs7(1, 127)
    with pytest.raises(model_long.LongError):
        model_long.eye_figures(numpy.ones(100), pattern, 25, 4e-12)


def test_parameters_read_and_refused(tmp_path):
    path = write(tmp_path, ONE_POLE)
    assert model_long.read_parameters(path)["rf"] == pytest.approx(1000.0)
    (tmp_path / "bad.params").write_text("rf 1e3 extra\n")
    with pytest.raises(model_long.LongError):
        model_long.read_parameters(str(tmp_path / "bad.params"))
    with pytest.raises(model_long.LongError):
        model_long.read_parameters(str(tmp_path / "none.params"))


def test_group_delay_of_a_shifted_wave():
    # a square wave of the bits, 2.3 bits late, 20 samples a bit
    bits = prbs.prbs7(1, 400)
    per_bit = 20
    wave = numpy.repeat(2.0 * numpy.array(bits, dtype=float) - 1.0, per_bit)
    late = numpy.concatenate([numpy.zeros(46), wave])[:len(wave)]
    assert model_long.group_delay_bits(late, bits, per_bit) == pytest.approx(2.3, abs=0.1)
    early = numpy.concatenate([numpy.zeros(14), wave])[:len(wave)]
    assert model_long.group_delay_bits(early, bits, per_bit) == pytest.approx(0.7, abs=0.1)


def test_detector_as_the_benches_place_it():
    nominal = model_fit.bench_detector(ROOT, {})
    assert nominal["rs"] == pytest.approx(100.0)
    assert nominal["ctr"] == pytest.approx(29.847e-15)
    changed = model_fit.bench_detector(ROOT, {"SIGNOFF_RS_PD": "250", "SIGNOFF_CTR_PD": "19.490e-15"})
    assert changed["rs"] == pytest.approx(250.0)
    assert changed["ctr"] == pytest.approx(19.49e-15)
    assert changed["cj"] == pytest.approx(80e-15)
