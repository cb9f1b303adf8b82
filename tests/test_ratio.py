import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "ratio.spice").read_text()


def stand_in(cells, legs=1e6, gate_cap=1e-12):
    """An rarray of plain resistors: cell k is cells[k] ohms from a_k to b_k."""
    lines = [".subckt rarray a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 m0 m1 m2 m3 vss"]
    for k, ohms in enumerate(cells):
        node = f"m{k // 2}"
        lines.append(f"rc{k} a{k} b{k} {ohms}")
        lines.append(f"ra{k} a{k} {node} {legs}")
        lines.append(f"rb{k} b{k} {node} {legs}")
    for j in range(4):
        lines.append(f"cg{j} m{j} vss {gate_cap}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run(tmp_path, cells, **options):
    title, body = DECK.split("\n", 1)
    deck = tmp_path / "ratio.spice"
    deck.write_text(f"{title}\n.param vdd=3.3\n{stand_in(cells, **options)}{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", done.stdout, re.M):
        found[name] = float(value)
    return found, done.stdout


def conductance(ohms, legs=1e6):
    # the far ends move the gate node by half a step, which the near leg passes on
    return 1 / ohms + 0.5 / legs


def db(first, second):
    return 20 * math.log10(conductance(first) / conductance(second))


EQUAL = [50e3] * 8


def test_equal_cells_read_zero(tmp_path):
    found, _ = run(tmp_path, EQUAL)
    assert found["gain_db"] == pytest.approx(0, abs=1e-6)
    assert found["q_ratio_db"] == pytest.approx(0, abs=1e-6)


def test_gain_is_input_over_feedback(tmp_path):
    # a feedback cell 2% high conducts less, so the input cell reads 2% more
    cells = list(EQUAL)
    cells[1] = 51e3
    found, _ = run(tmp_path, cells)
    assert found["ratio_m0_db"] == pytest.approx(db(50e3, 51e3), abs=2e-3)
    assert found["gain_db"] == pytest.approx(db(50e3, 51e3), abs=2e-3)


def test_worst_pair_in_both_orders(tmp_path):
    cells = list(EQUAL)
    cells[1] = 51e3
    cells[2] = 52e3
    found, _ = run(tmp_path, cells)
    assert found["gain_db"] == pytest.approx(db(52e3, 50e3), abs=2e-3)

    cells = list(EQUAL)
    cells[0] = 52e3
    cells[3] = 51e3
    found, _ = run(tmp_path, cells)
    assert found["gain_db"] == pytest.approx(db(52e3, 50e3), abs=2e-3)


def test_damping_pairs_apart_from_gain(tmp_path):
    cells = list(EQUAL)
    cells[7] = 55e3
    found, _ = run(tmp_path, cells)
    assert found["q_ratio_db"] == pytest.approx(db(50e3, 55e3), abs=2e-3)
    assert found["gain_db"] == pytest.approx(0, abs=1e-6)


def test_pole_of_legs_against_gate_cap(tmp_path):
    # four 1 Mohm legs in parallel against 1 pF
    found, _ = run(tmp_path, EQUAL)
    assert found["gate_kohm"] == pytest.approx(250, rel=0.01)
    assert found["pole_khz"] == pytest.approx(1 / (2 * math.pi * 250e3 * 1e-12) / 1e3, rel=0.02)


def test_missing_pole_prints_nothing(tmp_path):
    # no capacitance at all: the impedance never falls 3 dB and the measure fails
    found, text = run(tmp_path, EQUAL, gate_cap=0)
    assert "gain_db" not in found
    assert "pole_khz" not in found
    assert "pole measure failed" in text
