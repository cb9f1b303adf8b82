import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402

PERIOD = 1 / 3.6e6


def square(time, start, width, period, high, rise=2e-9):
    phase = numpy.mod(time - start, period)
    up = numpy.clip(phase / rise, 0, 1)
    down = numpy.clip((phase - width) / rise, 0, 1)
    return high * (up - down)


def record(delay_a, delay_b):
    time = numpy.linspace(0, 20 * PERIOD, 200001)
    tone = square(time, PERIOD, 4 * PERIOD, 12 * PERIOD, 1.2)
    sample = square(time, 12 * PERIOD, PERIOD, 24 * PERIOD, 1.2)
    shifted_tone = square(time, PERIOD + delay_a, 4 * PERIOD, 12 * PERIOD, 3.3)
    shifted_sample = square(time, 12 * PERIOD + delay_b, PERIOD, 24 * PERIOD, 3.3)
    return time, [(tone, shifted_tone), (sample, shifted_sample)]


@pytest.mark.parametrize("delay_a, delay_b", [(20e-9, 35e-9), (35e-9, 20e-9)])
def test_spread_in_both_orders(delay_a, delay_b):
    time, pairs = record(delay_a, delay_b)
    found = edges.delays(time, pairs, 0.6, 1.65, PERIOD / 2)
    assert found.max() == pytest.approx(max(delay_a, delay_b), abs=0.2e-9)
    assert found.max() - found.min() == pytest.approx(abs(delay_a - delay_b), abs=0.2e-9)


def test_edge_far_from_its_launch_fails():
    time, pairs = record(20e-9, 0.6 * PERIOD)
    with pytest.raises(edges.EdgeError):
        edges.delays(time, pairs, 0.6, 1.65, PERIOD / 2)


def test_no_edges_fails():
    time, pairs = record(20e-9, 20e-9)
    quiet = [(logic, numpy.zeros_like(time)) for logic, _ in pairs]
    with pytest.raises(edges.EdgeError):
        edges.delays(time, quiet, 0.6, 1.65, PERIOD / 2)


def test_read_refuses_garbled_and_empty(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text(" 0 1 0 2\n 1e-9 1 1e-9\n")
    with pytest.raises(edges.EdgeError):
        edges.read(path, 2)
    path.write_text("")
    with pytest.raises(edges.EdgeError):
        edges.read(path, 2)
    with pytest.raises(edges.EdgeError):
        edges.read(tmp_path / "missing.txt", 2)


def test_read_columns(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    time, columns = edges.read(path, 2)
    assert list(time) == [0, 1e-9]
    assert list(columns[1]) == [2, 4]
