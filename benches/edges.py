"""Delays of the shifted tone and sampling edges after the clock edge that launched them."""
import numpy


class EdgeError(Exception):
    pass


def read(path, count):
    """Time and COUNT columns from a wrdata file of several vectors (time, value pairs)."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise EdgeError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise EdgeError(f"{path}:{number}: expected {2 * count} numbers, got {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise EdgeError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise EdgeError(f"{path}: the record is empty")
    table = numpy.array(rows)
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise EdgeError(f"{path}: time does not rise from row to row")
    return time, [table[:, 2 * k + 1] for k in range(count)]


def crossings(time, value, level):
    """Times where VALUE crosses LEVEL in either direction, interpolated."""
    above = value > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def delays(time, pairs, level_in, level_out, window):
    """Delay of every edge of each shifted signal after the last edge of its logic-side signal.

    PAIRS holds (logic side, shifted side) arrays. A shifted edge that follows its
    launching edge by more than WINDOW was not launched by it, which is an error
    rather than a long delay.
    """
    found = []
    for logic, shifted in pairs:
        launches = crossings(time, logic, level_in)
        for edge in crossings(time, shifted, level_out):
            before = launches[launches <= edge]
            if len(before) == 0:
                raise EdgeError(f"an edge at {edge:.4g} s comes before any edge of its logic signal")
            delay = edge - before[-1]
            if delay > window:
                raise EdgeError(f"an edge at {edge:.4g} s follows its logic edge by {delay:.4g} s")
            found.append(delay)
    if not found:
        raise EdgeError("no shifted edge was found")
    return numpy.array(found)
