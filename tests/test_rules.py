import importlib.util
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RULES = ROOT / "tools" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "rules_cases.py"

spec = importlib.util.spec_from_file_location("rules_cases", GENERATOR)
rules_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules_cases)

LINE = re.compile(r"^(?P<rule>\S+)\s+(?:(?:worst|least) (?P<figure>[\d.]+) um(?: on (?P<layer>\w+))? at .*|.*)"
                  r"\s(?P<verdict>pass|FAIL)$")
TOLERANCE = {"LU.b": 0.01}


def python():
    # klayout.db lives in the kit's Python, not in the one that runs the tests
    value = os.environ.get("PYTHON_EXE")
    if not value:
        pytest.fail("PYTHON_EXE is not set; the rules need a Python with the klayout module")
    return value


def measure(path):
    return subprocess.run([python(), str(RULES), str(path)], capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    subprocess.run([python(), str(GENERATOR), str(folder)], check=True, timeout=60)
    return folder


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unexpected line: {line}"
        figure = match["figure"]
        found[match["rule"]] = (float(figure) if figure else None, match["verdict"] == "pass", match["layer"])
    return found


@pytest.mark.parametrize("name", sorted(rules_cases.CASES))
def test_case(cases, name):
    _, code, expected = rules_cases.CASES[name]
    result = measure(cases / f"{name}.gds")
    assert result.returncode == code, result.stdout + result.stderr
    found = figures(result.stdout)
    assert set(found) == {"LU.b", "M1.e", "Mn.e", "Mn.f", "TM2.bR"}
    for rule, (figure, passed, layer) in expected.items():
        got_figure, got_passed, got_layer = found[rule]
        assert got_passed == passed, result.stdout
        assert got_layer == layer, result.stdout
        if figure is None:
            assert got_figure is None, result.stdout
        else:
            assert got_figure == pytest.approx(figure, abs=TOLERANCE.get(rule, 0.0015)), result.stdout


def test_background_only_passes(cases):
    # the shapes shared by every case: N+ 3 um from its tie, no wide metal
    found = figures(measure(cases / "m1_not_wide.gds").stdout)
    assert found["LU.b"][0] == pytest.approx(3.0, abs=0.01)


def test_missing_gds(tmp_path):
    result = measure(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    result = measure(path)
    assert result.returncode == 2
    assert "unreadable GDS" in result.stderr


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert measure(path).returncode == 2


@pytest.mark.parametrize("name, message", [("no_activ", "no Activ"), ("no_metal", "none of Metal1")])
def test_missing_layers(cases, name, message):
    result = measure(cases / f"{name}.gds")
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_two_top_cells(cases):
    result = measure(cases / "two_tops.gds")
    assert result.returncode == 2
    assert "2 top cells" in result.stderr
