import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "eye.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import prbs  # noqa: E402

UI = 100e-12
START = 2e-9
PERIODS = 3


def levels_with_isi(bits, one, zero):
    """Level of each bit: one[previous bit] for a one, zero[previous bit] for a zero."""
    previous = numpy.roll(bits, 1)
    return numpy.where(bits == 1, numpy.take(one, previous), numpy.take(zero, previous))


def waveform(levels, rise, delay=0.0, jitter=None):
    """Corner points of a trapezoid NRZ wave with ramps that begin at each boundary."""
    boundaries = delay + numpy.arange(len(levels)) * UI
    if jitter is not None:
        boundaries = boundaries + jitter
    times = [0.0]
    values = [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            times += [boundaries[index], boundaries[index] + rise]
            values += [levels[index - 1], levels[index]]
    times.append(len(levels) * UI + delay)
    values.append(levels[-1])
    return numpy.array(times), numpy.array(values)


def write_wrdata(path, times, values, extra=4000, seed=7):
    """Write in ngspice's wrdata layout, with extra uneven points between the corners."""
    generator = numpy.random.default_rng(seed)
    inner = generator.uniform(times[0], times[-1], extra)
    grid = numpy.unique(numpy.concatenate((times, inner)))
    data = numpy.interp(grid, times, values)
    with open(path, "w") as handle:
        for time, value in zip(grid, data):
            handle.write(f" {time:.8e} {value:.8e} \n")


def run(*arguments, env=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2, result.stdout
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["height_mv", "width_ui"]
    return [float(line.split(" = ")[1]) for line in lines]


def measure(tmp_path, times, values, start=START, name="eye.txt"):
    path = tmp_path / name
    write_wrdata(path, times, values)
    return figures(run(str(path), "--ui", str(UI), "--start", str(start)))


def sent(seed=1):
    return numpy.array(prbs.prbs7(seed, prbs.LENGTH * PERIODS))


def isi_case(a, b_one, b_zero):
    """Known answers for one[previous] = a -/+ b_one and zero[previous] = -a -/+ b_zero."""
    one = numpy.array([a - b_one, a + b_one])
    zero = numpy.array([-a - b_zero, -a + b_zero])
    height = one.min() - zero.max()
    fractions = [-z / (o - z) for z in zero for o in one[:1]]
    fractions += [o / (o - z) for o in one for z in zero[1:]]
    return one, zero, height, fractions


def test_trapezoid_with_isi(tmp_path):
    a, b, rise = 10e-3, 2e-3, 40e-12
    one, zero, height, _ = isi_case(a, b, b)
    times, values = waveform(levels_with_isi(sent(), one, zero), rise)
    measured_height, measured_width = measure(tmp_path, times, values)
    assert height == pytest.approx(16e-3)
    assert measured_height == pytest.approx(16.0, rel=0.02)
    # crossings spread by rise * b / (2 a)
    assert measured_width == pytest.approx(1 - rise * b / (2 * a) / UI, rel=0.02)
    assert measured_width == pytest.approx(0.96, rel=0.005)


def test_twice_the_amplitude_reads_twice_the_height(tmp_path):
    one, zero, _, _ = isi_case(10e-3, 2e-3, 2e-3)
    times, values = waveform(levels_with_isi(sent(), one, zero), 40e-12)
    single = measure(tmp_path, times, values, name="single.txt")
    double = measure(tmp_path, times, 2 * values, name="double.txt")
    assert double[0] == pytest.approx(2 * single[0], rel=0.01)
    assert double[1] == pytest.approx(single[1], abs=0.002)


def test_inverted_waveform_reads_closed(tmp_path):
    one, zero, _, _ = isi_case(10e-3, 2e-3, 2e-3)
    times, values = waveform(levels_with_isi(sent(), one, zero), 40e-12)
    upright = measure(tmp_path, times, values, name="upright.txt")
    inverted = measure(tmp_path, times, -values, name="inverted.txt")
    assert upright[0] > 15
    assert inverted[0] < 0
    assert inverted[1] == pytest.approx(upright[1], abs=0.002)


def test_closed_eye_prints_a_negative_height(tmp_path):
    bits = sent()
    generator = numpy.random.default_rng(5)
    interference = generator.uniform(-15e-3, 15e-3, len(bits))
    levels = numpy.where(bits == 1, 10e-3, -10e-3) + interference
    times, values = waveform(levels, 20e-12)
    used = slice(int(round(START / UI)), len(bits))
    ones = levels[used][bits[used] == 1]
    zeros = levels[used][bits[used] == 0]
    height = ones.min() - zeros.max()
    measured_height, _ = measure(tmp_path, times, values)
    assert height < -5e-3
    assert measured_height == pytest.approx(height * 1e3, rel=0.02)


def test_latency_is_found_by_the_pattern(tmp_path):
    # A wave that follows the previous bit more than the present one is an open eye
    # one bit later, of height 2 * (6 - 5) mV.
    one, zero, _, _ = isi_case(5e-3, 6e-3, 6e-3)
    times, values = waveform(levels_with_isi(sent(), one, zero), 20e-12)
    measured_height, _ = measure(tmp_path, times, values)
    assert measured_height == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("delay_ui", [0.37, 3.5, 0.9, 0.99])
def test_delay_and_phase_do_not_matter(tmp_path, delay_ui):
    one, zero, _, _ = isi_case(10e-3, 2e-3, 2e-3)
    times, values = waveform(levels_with_isi(sent(seed=77), one, zero), 40e-12, delay=delay_ui * UI)
    height, width = measure(tmp_path, times, values, start=START + 0.5 * UI)
    assert height == pytest.approx(16.0, rel=0.02)
    assert width == pytest.approx(0.96, rel=0.005)


def test_crossings_across_the_ui_boundary(tmp_path):
    # crossings from 1 ps before to 3 ps after the boundary of the folded UI
    one, zero, _, _ = isi_case(10e-3, 2e-3, 2e-3)
    rise = 40e-12
    times, values = waveform(levels_with_isi(sent(), one, zero), rise, delay=-0.21 * UI)
    height, width = measure(tmp_path, times, values)
    assert height == pytest.approx(16.0, rel=0.02)
    assert width == pytest.approx(0.96, rel=0.005)


def test_jittered_crossings_with_known_spread(tmp_path):
    bits = sent()
    generator = numpy.random.default_rng(11)
    jitter = generator.uniform(-8e-12, 8e-12, len(bits))
    levels = numpy.where(bits == 1, 10e-3, -10e-3)
    rise = 20e-12
    times, values = waveform(levels, rise, jitter=jitter)

    # crossings sit at the middle of each ramp, so the spread is that of the jitter used
    first = int(round(START / UI))
    used = [k for k in range(first, len(bits)) if bits[k] != bits[k - 1]]
    spread = jitter[used].max() - jitter[used].min()
    height, width = measure(tmp_path, times, values)
    assert spread > 12e-12
    assert width == pytest.approx(1 - spread / UI, rel=0.005)
    assert height == pytest.approx(20.0, rel=0.02)


@pytest.mark.parametrize("b_one, b_zero", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_unequal_worst_cases_in_both_orders(tmp_path, b_one, b_zero):
    rise = 40e-12
    one, zero, height, fractions = isi_case(10e-3, b_one, b_zero)
    times, values = waveform(levels_with_isi(sent(), one, zero), rise)
    measured_height, measured_width = measure(tmp_path, times, values)
    assert height == pytest.approx(15e-3)
    assert measured_height == pytest.approx(15.0, rel=0.02)
    spread = (max(fractions) - min(fractions)) * rise / UI
    assert spread == pytest.approx(0.0988, abs=0.001)
    assert measured_width == pytest.approx(1 - spread, rel=0.005)


def test_reads_signoff_dir_and_header(tmp_path):
    one, zero, _, _ = isi_case(10e-3, 2e-3, 2e-3)
    times, values = waveform(levels_with_isi(sent(), one, zero), 40e-12)
    path = tmp_path / "eye.txt"
    write_wrdata(path, times, values)
    body = path.read_text()
    path.write_text(" time            v(outp)-v(outn) \n" + body)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    height, width = figures(run("--ui", str(UI), "--start", str(START), env=env))
    assert height == pytest.approx(16.0, rel=0.02)
    assert width == pytest.approx(0.96, rel=0.005)


def test_pattern_file(tmp_path):
    bits = sent()
    pattern = tmp_path / "pattern.bits"
    pattern.write_text("* seed 1\n" + "".join(str(bit) for bit in bits[:127]) + "\n")
    one, zero, _, _ = isi_case(10e-3, 2e-3, 2e-3)
    times, values = waveform(levels_with_isi(bits, one, zero), 40e-12)
    path = tmp_path / "eye.txt"
    write_wrdata(path, times, values)
    height, _ = figures(run(str(path), "--ui", str(UI), "--start", str(START), "--bits", str(pattern)))
    assert height == pytest.approx(16.0, rel=0.02)


def good_file(tmp_path):
    one, zero, _, _ = isi_case(10e-3, 2e-3, 2e-3)
    times, values = waveform(levels_with_isi(sent(), one, zero), 40e-12)
    path = tmp_path / "eye.txt"
    write_wrdata(path, times, values, extra=0)
    return path


def fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def test_missing_file_fails(tmp_path):
    fails(run(str(tmp_path / "none.txt"), "--ui", str(UI), "--start", str(START)), "cannot read")


def test_no_file_and_no_signoff_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run("--ui", str(UI), "--start", str(START), env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "eye.txt"
    path.write_text("")
    fails(run(str(path), "--ui", str(UI), "--start", str(START)), "no waveform")


@pytest.mark.parametrize("row, words", [
    (" 1.0e-9 abc \n", "not a number"),
    (" 1.0e-9 1e-3 0.5 \n", "expected 2 columns"),
    (" 1.0e-9 \n", "expected 2 columns"),
    (" 1.0e-9 nan \n", "not finite"),
])
def test_garbled_row_fails(tmp_path, row, words):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(len(lines) // 2, row)
    path.write_text("".join(lines))
    fails(run(str(path), "--ui", str(UI), "--start", str(START)), words)


def test_time_going_backwards_fails(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("".join(lines))
    fails(run(str(path), "--ui", str(UI), "--start", str(START)), "backwards")


def test_too_few_uis_fails(tmp_path):
    path = good_file(tmp_path)
    fails(run(str(path), "--ui", str(UI), "--start", "30e-9"), "UIs after the start time")


def test_start_before_the_data_fails(tmp_path):
    path = good_file(tmp_path)
    fails(run(str(path), "--ui", str(UI), "--start=-1e-9"), "before the first row")


def test_no_crossings_fails(tmp_path):
    times = numpy.linspace(0, 40e-9, 4001)
    path = tmp_path / "eye.txt"
    write_wrdata(path, times, 5e-3 + 1e-3 * numpy.sin(times / 1e-9), extra=0)
    fails(run(str(path), "--ui", str(UI), "--start", str(START)), "never crosses")


def test_second_file_with_its_prefix(tmp_path):
    """The buffer's small eye and the limiting amplifier's large one, read in one call."""
    one, zero, _, _ = isi_case(10e-3, 2e-3, 2e-3)
    small = tmp_path / "eye.txt"
    write_wrdata(small, *waveform(levels_with_isi(sent(), one, zero), 40e-12))
    large = tmp_path / "la_eye.txt"
    write_wrdata(large, *waveform(levels_with_isi(sent(), 20 * one, 20 * zero), 20e-12), seed=3)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run("--ui", str(UI), "--start", str(START), "--also", "la_=la_eye.txt", env=env)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(values) == ["height_mv", "width_ui", "la_height_mv", "la_width_ui"]
    assert float(values["height_mv"]) == pytest.approx(16.0, rel=0.02)
    assert float(values["la_height_mv"]) == pytest.approx(320.0, rel=0.02)
    assert float(values["width_ui"]) == pytest.approx(0.96, rel=0.005)
    assert float(values["la_width_ui"]) == pytest.approx(0.98, rel=0.005)


def test_second_file_inverted_reads_closed(tmp_path):
    one, zero, _, _ = isi_case(10e-3, 2e-3, 2e-3)
    good = tmp_path / "eye.txt"
    write_wrdata(good, *waveform(levels_with_isi(sent(), one, zero), 40e-12))
    inverted = tmp_path / "la_eye.txt"
    write_wrdata(inverted, *waveform(-levels_with_isi(sent(), one, zero), 40e-12))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run("--ui", str(UI), "--start", str(START), "--also", "la_=la_eye.txt", env=env)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["height_mv"]) > 15
    assert float(values["la_height_mv"]) <= 0


def test_missing_second_file_prints_nothing(tmp_path):
    good_file(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    fails(run("--ui", str(UI), "--start", str(START), "--also", "la_=la_eye.txt", env=env), "cannot read")


def test_garbled_second_file_prints_nothing(tmp_path):
    good_file(tmp_path)
    (tmp_path / "la_eye.txt").write_text(" 1.0e-12 2.0e-3 \n 2.0e-12 abc \n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    fails(run("--ui", str(UI), "--start", str(START), "--also", "la_=la_eye.txt", env=env), "not a number")


def test_second_file_needs_a_prefix(tmp_path):
    path = good_file(tmp_path)
    result = run(str(path), "--ui", str(UI), "--start", str(START), "--also", str(path))
    assert result.returncode != 0
    assert "PREFIX=FILE" in result.stderr
