import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_sweeps  # noqa: E402


def test_summary_of_a_geometric_sweep():
    corners = [150e3 * 1.03 ** code for code in range(64)]
    row = model_sweeps.summary(corners)
    assert row["nearest"] == 23
    assert row["step_max_pct"] == pytest.approx(3.0)
    assert row["step_min_pct"] == pytest.approx(3.0)
    assert row["error_pct"] == pytest.approx(abs(150e3 * 1.03 ** 23 / 300e3 - 1) * 100)


@pytest.mark.parametrize("dip", [10, 50])
def test_summary_finds_a_falling_step(dip):
    corners = [200e3 + 5e3 * code for code in range(64)]
    corners[dip] = corners[dip - 1] * 0.99
    row = model_sweeps.summary(corners)
    assert row["step_min_pct"] == pytest.approx(-1.0)
    assert row["step_max_pct"] > 2 * 5e3 / corners[dip] * 100 * 0.9


def test_sweep_refuses_a_missing_corner_file(tmp_path):
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.sweep(tmp_path / "none.sv", tmp_path)
