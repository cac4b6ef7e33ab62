#!/usr/bin/env python3
"""Inner eye height and width of a PRBS eye from an ngspice wrdata file."""

import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prbs  # noqa: E402

POINTS_PER_UI = 100


class EyeError(Exception):
    pass


def read_wrdata(path):
    """Time and value columns of `wrdata FILE v(outp)-v(outn)`.

    ngspice 45 writes one row per time point, two numbers each, with no header unless
    wr_vecnames is set, in which case the first row starts with the name `time`.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EyeError(f"cannot read {path}: {error.strerror}")

    times = []
    values = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and fields[0] == "time":
            if len(fields) != 2:
                raise EyeError(f"{path}:1: expected one vector after time, found {len(fields) - 1}")
            continue
        if len(fields) != 2:
            raise EyeError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise EyeError(f"{path}:{number}: not a number: {line.strip()}")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise EyeError(f"{path}:{number}: not finite: {line.strip()}")
        if times and time < times[-1]:
            raise EyeError(f"{path}:{number}: time goes backwards")
        times.append(time)
        values.append(value)

    if len(times) < 2:
        raise EyeError(f"{path}: no waveform")
    return numpy.array(times), numpy.array(values)


def read_pattern(path):
    bits = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EyeError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        text = "".join(line.split())
        if not text or text[0] in "*#":
            continue
        if set(text) - {"0", "1"}:
            raise EyeError(f"{path}:{number}: a pattern holds only 0 and 1")
        bits += [int(character) for character in text]
    if 0 not in bits or 1 not in bits:
        raise EyeError(f"{path}: the pattern needs both ones and zeros")
    return bits


def inner_height(samples, pattern):
    """Best inner height over sampling phases and pattern alignments.

    samples has one row per UI and one column per phase. Each UI is labelled a one or a
    zero by the sent pattern, never by the sign of the waveform, and we try every cyclic
    alignment because the channel delay is not known. A wrong alignment mislabels about
    half of a full period, so it can only win where the wave really carries the pattern
    at that latency. An inverted or closed eye therefore reads at or below zero, while
    its width, taken from the 0 V crossings alone, is unchanged.
    """
    pattern = numpy.array(pattern, dtype=bool)
    count = samples.shape[0]
    best = -numpy.inf
    for shift in range(len(pattern)):
        ones = pattern[(numpy.arange(count) + shift) % len(pattern)]
        lowest_one = numpy.where(ones[:, None], samples, numpy.inf).min(axis=0)
        highest_zero = numpy.where(ones[:, None], -numpy.inf, samples).max(axis=0)
        best = max(best, float((lowest_one - highest_zero).max()))
    return best


def crossing_times(times, values):
    above = values > 0
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    start_time, end_time = times[index], times[index + 1]
    start_value, end_value = values[index], values[index + 1]
    fraction = -start_value / (end_value - start_value)
    return start_time + fraction * (end_time - start_time)


def open_width(phases):
    """Largest gap between crossing phases on the circle of one UI.

    This is one minus the spread of the crossing cluster, measured the short way round,
    so a cluster that straddles the UI boundary is not mistaken for a closed eye.
    """
    phases = numpy.sort(phases)
    gaps = numpy.diff(phases)
    wrap = phases[0] + 1.0 - phases[-1]
    return float(max(gaps.max(initial=0.0), wrap))


def resample(times, values, ui, start, pattern):
    """One row per UI from the start time on, POINTS_PER_UI phases each."""
    if start < times[0]:
        raise EyeError(f"the start time {start:g} s is before the first row")
    keep = times >= start
    if not keep.any():
        raise EyeError(f"no data after the start time {start:g} s")
    first = start
    last = times[-1]
    count = int(math.floor((last - first) / ui + 1e-9))
    if count < len(pattern):
        raise EyeError(f"{count} UIs after the start time, the pattern needs at least {len(pattern)}")

    # resample, since ngspice steps are uneven
    grid = first + numpy.arange(count * POINTS_PER_UI) * (ui / POINTS_PER_UI)
    return numpy.interp(grid, times, values).reshape(count, POINTS_PER_UI)


def measure(times, values, ui, start, pattern):
    height = inner_height(resample(times, values, ui, start, pattern), pattern)

    # crossings from the original points, which interpolate exactly between steps
    window = numpy.nonzero(times >= start)[0]
    if window[0] > 0:
        window = numpy.concatenate(([window[0] - 1], window))
    crossings = crossing_times(times[window], values[window])
    crossings = crossings[crossings >= start]
    if crossings.size == 0:
        raise EyeError("the waveform never crosses 0 V after the start time")
    phases = numpy.mod((crossings - start) / ui, 1.0)
    width = open_width(phases)
    return height, width


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?",
                        help="wrdata file (default: eye.txt in $SIGNOFF_DIR)")
    parser.add_argument("--ui", type=float, required=True, help="bit period in s")
    parser.add_argument("--start", type=float, required=True, help="first time used, s, after settling")
    parser.add_argument("--bits", help="one period of the sent pattern (default: PRBS7)")
    parser.add_argument("--also", action="append", default=[], metavar="PREFIX=FILE",
                        help="another wrdata file of the same run, its figures printed with PREFIX; "
                             "a relative FILE is taken in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    if not arguments.ui > 0:
        parser.error("--ui must be positive")
    folder = os.environ.get("SIGNOFF_DIR")
    if arguments.file is None:
        if not folder:
            parser.error("give the wrdata file or set SIGNOFF_DIR")
        arguments.file = os.path.join(folder, "eye.txt")

    # the main file first, unprefixed
    arguments.eyes = [("", arguments.file)]
    for text in arguments.also:
        prefix, separator, path = text.partition("=")
        if not separator or not path or not prefix.replace("_", "").isalnum():
            parser.error(f"--also takes PREFIX=FILE, not '{text}'")
        if not os.path.isabs(path):
            if not folder:
                parser.error(f"set SIGNOFF_DIR for the relative file '{path}'")
            path = os.path.join(folder, path)
        arguments.eyes.append((prefix, path))
    prefixes = [prefix for prefix, _ in arguments.eyes]
    if len(set(prefixes)) != len(prefixes):
        parser.error("each file needs a prefix of its own")
    return arguments


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        # Any seed gives a cyclic shift of the same PRBS7, and every shift is tried.
        pattern = read_pattern(arguments.bits) if arguments.bits else prbs.prbs7(1, prbs.LENGTH)
        results = []
        for prefix, path in arguments.eyes:
            times, values = read_wrdata(path)
            try:
                results.append((prefix, measure(times, values, arguments.ui, arguments.start, pattern)))
            except EyeError as error:
                raise EyeError(f"{path}: {error}")
    except EyeError as error:
        print(f"eye.py: {error}", file=sys.stderr)
        return 1

    # nothing is printed unless every file was read
    for prefix, (height, width) in results:
        print(f"{prefix}height_mv = {height * 1e3:.4f}")
        print(f"{prefix}width_ui = {width:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
