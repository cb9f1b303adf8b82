import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = ROOT / "tests" / "cases" / "model_corner.sv"
BIT_ORDER = ROOT / "tests" / "cases" / "model_bit_order.patch"
FREQUENCY = re.compile(r"^fc code (?P<code>\d+) = (?P<hz>\d+\.\d+)$")


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on the path")
    return path


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(ROOT / "model", tmp_path / "model")
    shutil.copy(CORNER, tmp_path / "corner.sv")
    return tmp_path


def simulate(folder, top, *plusargs):
    # run from the copy's root, where the testbenches find model/tone_measure.svh
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), "corner.sv", "model/orrery_tune.sv", f"model/{top}.sv"],
        cwd=folder, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                          cwd=folder, capture_output=True, text=True, timeout=120)


def test_bit_order_caught(copy):
    clean = simulate(copy, "orrery_tune_tb")
    assert clean.returncode == 0, clean.stdout + clean.stderr
    lines = clean.stdout.splitlines()
    assert lines[-1] == "PASS", clean.stdout
    assert not any(line.startswith("FAIL") for line in lines), clean.stdout

    patched = subprocess.run([tool("patch"), "-p1", "-i", str(BIT_ORDER)],
                             cwd=copy, capture_output=True, text=True, timeout=30)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    broken = simulate(copy, "orrery_tune_tb")
    assert broken.returncode != 0, broken.stdout
    lines = broken.stdout.splitlines()
    failed = [line for line in lines if line.startswith("FAIL: ")]
    assert len(failed) == 1, broken.stdout
    assert "monotonic" in failed[0] and "fc code 32" in failed[0], failed[0]
    assert "PASS" not in lines


def test_corner_frequency_rises(copy):
    result = simulate(copy, "corner_frequency_tb", "+first=0", "+last=16")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 17, result.stdout
    codes, values = [], []
    for line in lines:
        match = FREQUENCY.match(line)
        assert match, f"unexpected line: {line}"
        codes.append(int(match["code"]))
        values.append(float(match["hz"]))
    assert codes == list(range(17))
    assert all(math.isfinite(value) and value > 0 for value in values)
    assert all(later > earlier for earlier, later in zip(values, values[1:])), values
