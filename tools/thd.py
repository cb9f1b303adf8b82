#!/usr/bin/env python3
"""Harmonic distortion of a transient record: Hann-windowed FFT over whole periods.

The record is a text file of (time, value) rows as ngspice's wrdata writes them.
The last whole periods of the fundamental are resampled to a uniform grid, so
every harmonic falls on an exact bin of the transform.
"""
import argparse
import math
import sys

import numpy

POINTS_PER_PERIOD = 512
HARMONICS = 9
# a flat top: this share of the samples within 1e-4 of the swing from an extreme
CLIP_SHARE = 0.03
CLIP_BAND = 1e-4


class RecordError(Exception):
    pass


def read(path):
    """(time, value) arrays from a wrdata file; refuses a missing, garbled or empty one."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise RecordError(f"{path}:{number}: expected time and value, got '{line.strip()}'")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise RecordError(f"{path}: the record is empty")

    time, value = numpy.array(rows).T
    if not numpy.all(numpy.isfinite(value)):
        raise RecordError(f"{path}: the record holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise from row to row")
    return time, value


def window(time, value, frequency, periods):
    """The last whole periods, resampled uniformly; refuses a record that is too short."""
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-3 * period:
        have = (time[-1] - time[0]) / period
        raise RecordError(f"the record holds {have:.2f} periods, {periods} are needed")
    count = periods * POINTS_PER_PERIOD
    grid = start + numpy.arange(count) * (periods * period / count)
    return numpy.interp(grid, time, value)


def clipped(samples):
    swing = samples.max() - samples.min()
    if swing <= 0:
        return True
    band = CLIP_BAND * swing
    top = numpy.mean(samples >= samples.max() - band)
    bottom = numpy.mean(samples <= samples.min() + band)
    return max(top, bottom) > CLIP_SHARE


def harmonics(samples, periods, count=HARMONICS):
    """Amplitude of harmonics 1..count, from the Hann window's main lobe around each bin."""
    weights = numpy.hanning(len(samples) + 1)[:-1]
    spectrum = numpy.fft.rfft((samples - samples.mean()) * weights)
    power = numpy.abs(spectrum) ** 2
    # a tone of amplitude A puts A N / 4 in its bin and A N / 8 in each neighbour
    scale = 1.0 / (len(samples) * math.sqrt(3.0 / 32.0))
    amplitudes = []
    for order in range(1, count + 1):
        centre = order * periods
        if centre + 1 >= len(power):
            break
        amplitudes.append(math.sqrt(power[centre - 1:centre + 2].sum()) * scale)
    return amplitudes


def distortion(time, value, frequency, periods=4):
    """{'thd_db', 'hd2_db', 'hd3_db', 'amplitude'} of a record."""
    samples = window(time, value, frequency, periods)
    if clipped(samples):
        raise RecordError("the record is clipped (flat at a peak), so its distortion is not the circuit's")
    amplitudes = harmonics(samples, periods)
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise RecordError("the record has no fundamental")
    ratios = [amplitude / fundamental for amplitude in amplitudes[1:]]
    return {
        "amplitude": fundamental,
        "thd_db": 10 * math.log10(sum(ratio ** 2 for ratio in ratios)),
        "hd2_db": 20 * math.log10(ratios[0]),
        "hd3_db": 20 * math.log10(ratios[1]),
    }


def tone(time, value, frequency, start, stop):
    """Amplitude of one tone over [start, stop], by correlation over whole periods of it."""
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise RecordError(f"the window {start:g} to {stop:g} s holds no whole period at {frequency:g} Hz")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise RecordError(f"the window {start:g} to {stop:g} s lies outside the record")
    count = periods * POINTS_PER_PERIOD
    grid = start + numpy.arange(count) / (count * frequency / periods)
    samples = numpy.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    in_phase = 2 * numpy.mean(samples * numpy.cos(phase))
    quadrature = 2 * numpy.mean(samples * numpy.sin(phase))
    return math.hypot(in_phase, quadrature)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=4, help="whole periods taken from the end")
    parser.add_argument("--prefix", default="", help="put before each printed name")
    options = parser.parse_args(arguments)
    try:
        time, value = read(options.record)
        result = distortion(time, value, options.frequency, options.periods)
    except RecordError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    for name in ("thd_db", "hd2_db", "hd3_db"):
        print(f"{options.prefix}{name} = {result[name]:.3f}")
    print(f"{options.prefix}amplitude_v = {result['amplitude']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
