import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CORNER = ROOT / "tests" / "cases" / "model_corner.sv"

PASSING = """corner tt, comparator offset +-1.0 mV, margin against the nearest code 0.75 %
check auto low passes d_in         pass  c follows d_in
run tt reset, +1 mV: code 26, nearest 26, errors +1.195 % and +1.195 %, done after 159.6 us
check tuned, reset, +1 mV          pass  1.195 % off
checks = 2
failed = 0
PASS
"""


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"localparam real (\w+) = (\S+);", text)}


@pytest.mark.parametrize("steps", [-3, 7, 2.5])
def test_shifted_corner_moves_only_the_pedestal(tmp_path, steps):
    original = parameters(CORNER.read_text())
    text = logic.shifted_corner(CORNER, steps, tmp_path).read_text()
    shifted = parameters(text)
    moved = shifted.pop("I_PEDESTAL") - original.pop("I_PEDESTAL")
    assert moved == pytest.approx(steps * original["I_STEP"], rel=1e-6)
    assert shifted == original
    assert f'CORNER = "tt_pedestal{steps:+g}";' in text


def test_shifted_corner_refuses_a_file_without_pedestal(tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(CORNER.read_text().replace("I_PEDESTAL", "I_BASE"))
    with pytest.raises(logic.BenchError):
        logic.shifted_corner(garbled, 3, tmp_path)


def test_passing_log_counts_no_failure():
    assert logic.bench_failures(PASSING, "case") == 0


def test_failed_checks_are_counted():
    text = PASSING.replace("check tuned, reset, +1 mV          pass", "check tuned, reset, +1 mV          FAIL")
    text = text.replace("failed = 0", "failed = 1")
    assert logic.bench_failures(text, "case") == 1


@pytest.mark.parametrize("text", [
    "",
    PASSING.replace("failed = 0\n", ""),
    PASSING.replace("checks = 2\n", "checks = 0\n"),
    PASSING.replace("check tuned, reset, +1 mV          pass", "check tuned, reset, +1 mV          FAIL"),
    PASSING + "failed = 0\n",
])
def test_unreadable_bench_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.bench_failures(text, "case")


def test_reset_log_needs_samples():
    assert logic.reset_unknown("samples = 2935\nunknown outputs = 3\n", "case") == 3
    with pytest.raises(logic.BenchError):
        logic.reset_unknown("samples = 0\nunknown outputs = 0\n", "case")
    with pytest.raises(logic.BenchError):
        logic.reset_unknown("samples = 2935\n", "case")
