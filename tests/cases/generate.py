#!/usr/bin/env python3
"""Write the synthetic records that tests/test_thd.py reads: python3 generate.py in this folder."""
import math

import numpy

FREQUENCY = 20e3
PERIODS = 5
AMPLITUDE = 0.5


def times(seed, count=2500):
    # uneven steps, as a transient with a variable timestep gives
    rng = numpy.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, count)
    return numpy.concatenate([[0.0], numpy.cumsum(steps)]) * (PERIODS / FREQUENCY / steps.sum())


def tone(time, hd2_db, hd3_db):
    phase = 2 * math.pi * FREQUENCY * time
    return (AMPLITUDE * numpy.sin(phase)
            + AMPLITUDE * 10 ** (hd2_db / 20) * numpy.sin(2 * phase + 0.4)
            + AMPLITUDE * 10 ** (hd3_db / 20) * numpy.sin(3 * phase - 1.1)
            + 0.01)


def save(name, time, value):
    with open(name, "w") as file:
        for pair in zip(time, value):
            file.write(" %.12e  %.12e\n" % pair)


def main():
    time = times(1)
    save("tone_hd2_60_hd3_70.txt", time, tone(time, -60, -70))
    time = times(2)
    save("tone_hd2_70_hd3_60.txt", time, tone(time, -70, -60))
    time = times(3)
    save("tone_hd2_90_hd3_80.txt", time, tone(time, -90, -80))
    time = times(4)
    save("tone_clipped.txt", time, numpy.clip(tone(time, -90, -90), -0.45, 0.45))
    save("tone_short.txt", time[:300], tone(time[:300], -60, -70))
    open("empty.txt", "w").close()
    with open("garbled.txt", "w") as file:
        file.write(" 0.000000e+00  1.000000e-02\n 1.000000e-08  x1.2e-01\n")


if __name__ == "__main__":
    main()
