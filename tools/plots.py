#!/usr/bin/env python3
"""The datasheet's plots: plots.py RUN SWEEPS FOLDER

RUN is a sign-off folder of the filter (build/signoff/orrery_tune or an
output of signoff sim with the model and thd benches), SWEEPS the folder that
make model-sweeps writes.
"""
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import thd  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COMPARE = re.compile(r"^compare: code (\d+) transistors (\S+) kHz model (\S+) kHz", re.M)
SWEEP = re.compile(r"^fc code (\d+) = (\S+)\s*$", re.M)
NEAREST = re.compile(r"^code = (\d+)\s*$", re.M)
SIZE = (6.4, 4.0)


class PlotError(Exception):
    pass


def text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def response(path):
    rows = [line.split() for line in text(path).splitlines() if line.strip()]
    try:
        frequency, gain = numpy.array([(float(row[0]), float(row[1])) for row in rows]).T
    except (ValueError, IndexError):
        raise PlotError(f"{path}: not a table of frequency and gain") from None
    return frequency, gain


def responses(run, folder):
    bench = run / "spec" / "model" / "tt"
    nearest = NEAREST.findall(text(bench / "command.log"))
    if not nearest:
        raise PlotError(f"{bench / 'command.log'} names no nearest code")
    files = sorted(bench.glob("response_code_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(files) != 3:
        raise PlotError(f"{bench} holds {len(files)} responses, not 3")
    figure, axes = pyplot.subplots(figsize=SIZE)
    for path in files:
        frequency, gain = response(path)
        code = path.name.rsplit("_", 1)[1]
        label = f"code {code}" + (" (nearest to 300 kHz)" if code == nearest[0] else "")
        axes.semilogx(frequency, gain - gain[0], label=label)
    axes.axhline(-3.0103, color="grey", linewidth=0.6)
    axes.axvline(300e3, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain relative to 10 kHz (dB)")
    axes.set_xlim(10e3, 3e6)
    axes.set_ylim(-40, 3)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    axes.set_title("frequency response at tt, transistors")
    save(figure, folder / "response.png")


def corner_frequencies(run, sweeps, folder):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        model = {int(code): float(value) for code, value in SWEEP.findall(text(sweeps / f"{corner}.txt"))}
        if sorted(model) != list(range(64)):
            raise PlotError(f"{sweeps / (corner + '.txt')} holds {len(model)} codes, not 64")
        axes.plot(range(64), [model[code] / 1e3 for code in range(64)], color=colour, linewidth=1, label=f"{corner}, model")
        compared = COMPARE.findall(text(run / "spec" / "model" / corner / "command.log"))
        if not compared:
            raise PlotError(f"the model bench at {corner} compared no codes")
        axes.plot([int(code) for code, _, _ in compared], [float(value) for _, value, _ in compared],
                  "o", color=colour, markersize=2.5, label=f"{corner}, transistors")
    axes.axhline(300, color="grey", linewidth=0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("corner frequency (kHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("corner frequency against code")
    save(figure, folder / "corner_vs_code.png")


def spectrum(run, folder):
    time, value = thd.read(run / "spec" / "thd" / "tt" / "thd_record.txt")
    periods = 3
    samples = thd.window(time, value, 20e3, periods)
    weights = numpy.hanning(len(samples) + 1)[:-1]
    power = numpy.abs(numpy.fft.rfft((samples - samples.mean()) * weights)) ** 2
    level = 10 * numpy.log10(power / power[periods] + 1e-30)
    frequency = numpy.arange(len(power)) * 20e3 / periods
    shown = frequency <= 200e3
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(frequency[shown] / 1e3, level[shown], linewidth=0.6, color="C0")
    # each harmonic's amplitude from the window's main lobe, as the THD figure takes it
    amplitudes = thd.harmonics(samples, periods)
    orders = range(1, len(amplitudes) + 1)
    levels = [20 * math.log10(amplitude / amplitudes[0]) for amplitude in amplitudes]
    axes.plot([20 * order for order in orders], levels, "o", color="C1", markersize=4, label="harmonics")
    for order, level_db in zip(orders, levels):
        if 1 < order <= 5:
            axes.annotate(f"HD{order} {level_db:.1f}", (20 * order, level_db), textcoords="offset points",
                          xytext=(4, 6), fontsize=7)
    axes.legend()
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level relative to the 20 kHz tone (dB)")
    axes.set_ylim(-140, 5)
    axes.grid(True, linewidth=0.3)
    result = thd.distortion(time, value, 20e3, periods)
    axes.set_title(f"output spectrum at tt, 1.0 Vppd at 20 kHz, THD {result['thd_db']:.1f} dB")
    save(figure, folder / "thd_spectrum.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"wrote {path}")


def main(arguments):
    if len(arguments) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, sweeps, folder = (pathlib.Path(argument) for argument in arguments)
    try:
        responses(run, folder)
        corner_frequencies(run, sweeps, folder)
        spectrum(run, folder)
    except (PlotError, thd.RecordError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
