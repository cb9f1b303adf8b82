import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import thd  # noqa: E402

CASES = ROOT / "tests" / "cases"


def measure(name, **options):
    time, value = thd.read(CASES / name)
    return thd.distortion(time, value, 20e3, **options)


def test_known_harmonics():
    result = measure("tone_hd2_60_hd3_70.txt")
    assert result["hd2_db"] == pytest.approx(-60, abs=0.2)
    assert result["hd3_db"] == pytest.approx(-70, abs=0.2)
    assert result["thd_db"] == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.2)
    assert result["amplitude"] == pytest.approx(0.5, rel=0.01)


def test_harmonics_not_swapped():
    result = measure("tone_hd2_70_hd3_60.txt")
    assert result["hd2_db"] == pytest.approx(-70, abs=0.2)
    assert result["hd3_db"] == pytest.approx(-60, abs=0.2)


def test_low_harmonics():
    result = measure("tone_hd2_90_hd3_80.txt")
    assert result["hd2_db"] == pytest.approx(-90, abs=0.2)
    assert result["hd3_db"] == pytest.approx(-80, abs=0.2)


def test_printed_figures(capsys):
    assert thd.main([str(CASES / "tone_hd2_60_hd3_70.txt"), "--frequency", "20e3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hd3_db"]) == pytest.approx(-70, abs=0.2)
    assert float(printed["thd_db"]) == pytest.approx(-59.59, abs=0.2)


@pytest.mark.parametrize("name, says", [
    ("tone_clipped.txt", "clipped"),
    ("empty.txt", "empty"),
    ("garbled.txt", "not a number"),
    ("tone_short.txt", "periods"),
    ("absent.txt", "cannot read"),
])
def test_refused(name, says):
    with pytest.raises(thd.RecordError, match=says):
        measure(name)


def test_refused_record_exits_nonzero(capsys):
    assert thd.main([str(CASES / "tone_clipped.txt"), "--frequency", "20e3"]) == 1
    assert "clipped" in capsys.readouterr().err


def test_tone_amplitudes():
    time = numpy.linspace(0, 30e-6, 20001)
    value = 0.1 * numpy.sin(2 * math.pi * 100e3 * time) + 0.003 * numpy.cos(2 * math.pi * 3e6 * time)
    assert thd.tone(time, value, 100e3, 10e-6, 30e-6) == pytest.approx(0.1, rel=1e-3)
    assert thd.tone(time, value, 3e6, 10e-6, 30e-6) == pytest.approx(0.003, rel=1e-2)
    with pytest.raises(thd.RecordError, match="outside"):
        thd.tone(time, value, 100e3, 10e-6, 40e-6)
