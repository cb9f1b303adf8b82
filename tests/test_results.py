import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results  # noqa: E402

BAND = {"name": "dc_gain", "min": -0.3, "max": 0.3}
CEILING = {"name": "thd", "max": -55}
FLOOR = {"name": "function", "min": 35}


@pytest.mark.parametrize("numbers", [[-0.12, 0.05], [0.05, -0.12]])
def test_worst_of_band_is_farthest_from_centre(numbers):
    assert results.worst(BAND, numbers) == -0.12


@pytest.mark.parametrize("numbers", [[-77.1, -69.4], [-69.4, -77.1]])
def test_worst_under_ceiling_is_highest(numbers):
    assert results.worst(CEILING, numbers) == -69.4


@pytest.mark.parametrize("numbers", [[40.0, 39.8], [39.8, 40.0]])
def test_worst_over_floor_is_lowest(numbers):
    assert results.worst(FLOOR, numbers) == 39.8


def test_samples_and_sigma_read_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    'offset,"tt, sigma of 30 samples",1.98,mV,schematic\n'
                    "dc_gain,ss_cold sample 1,-0.12,dB,schematic\n"
                    "dc_gain,ss_cold sample 2,0.02,dB,schematic\n")
    values = results.figures(path)
    assert values[("offset", "tt")] == [(1.98, True)]
    assert [number for number, _ in values[("dc_gain", "ss_cold")]] == [-0.12, 0.02]


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,tt,-77.1x,dB,schematic\n")
    with pytest.raises(ValueError):
        results.figures(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        results.figures(tmp_path / "values.csv")


def test_model_row_tagged_model(tmp_path):
    config = tmp_path / "signoff" / "filter.toml"
    config.parent.mkdir()
    config.write_text('[[spec]]\nname = "model"\nmax = 2\nunit = "%"\n\n'
                      '[[spec]]\nname = "thd"\nmax = -55\nunit = "dB"\n')
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"model,{corner},0.5,%,schematic\nthd,{corner},-70,dB,schematic\n"
                              for corner in results.CORNERS))
    lines = results.table(config, results.figures(path)).splitlines()
    assert lines[2].startswith("| model |") and "| model | met |" in lines[2]
    assert lines[3].startswith("| thd |") and "| schematic | met |" in lines[3]
