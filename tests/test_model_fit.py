import pathlib
import re
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402

LAW = {"i_pedestal": 2.0e-6, "i_step": 17e-9, "r_gate": 1.0e6, "k": 6.0e-5, "v_t": 0.9, "slope": 0.05, "theta": -0.1}


def block_log(law=LAW, codes=model_fit.BLOCK_CODES, garble=None):
    lines = []
    for code in codes:
        current = law["i_pedestal"] + code * law["i_step"]
        v_c = current * law["r_gate"] / 2
        g_in = model_fit.channel_law(v_c, law["k"], law["v_t"], law["slope"], law["theta"])
        g_q = g_in + 1 / (2 * law["r_gate"])
        lines.append(f"block: code {code} i_cell {current:.6e} v_c {v_c:.6e} g_q {g_q:.6e} c_q -3.4e-14 "
                     f"g_in {g_in:.6e} c_in -9.0e-14 ratio 1")
    if garble is not None:
        lines[garble] = lines[garble].replace("g_in ", "g_in x")
    return "\n".join(lines) + "\n"


def fitted(log, code=23):
    rows = model_fit.block_table(log)
    return model_fit.parameters(rows, 2.5e-12, 1.4e8, 1.5e8, 0.997, 0.1e-3, code)


def test_fit_recovers_the_law():
    values, law_error = fitted(block_log())
    assert values["I_PEDESTAL"] == pytest.approx(LAW["i_pedestal"], rel=1e-4)
    assert values["I_STEP"] == pytest.approx(LAW["i_step"], rel=1e-4)
    assert values["R_GATE"] == pytest.approx(LAW["r_gate"], rel=1e-4)
    assert law_error < 0.05
    assert values["C1"] == pytest.approx(10e-12)
    assert values["C2"] == pytest.approx(20e-12)
    assert values["OFFSET"] == pytest.approx(0.1e-3 / 0.997)


def test_fit_follows_a_doubled_conductance():
    single, _ = fitted(block_log())
    double, _ = fitted(block_log(dict(LAW, k=2 * LAW["k"])))
    for v_c in (1.1, 1.3, 1.5):
        ratio = (model_fit.channel_law(v_c, double["K"], double["V_T"], double["SLOPE"], double["THETA"])
                 / model_fit.channel_law(v_c, single["K"], single["V_T"], single["SLOPE"], single["THETA"]))
        assert ratio == pytest.approx(2, rel=2e-3)


def test_cell_capacitances_taken_near_the_code():
    rows = model_fit.block_table(block_log().replace("c_in -9.0e-14 ratio 1\nblock: code 24",
                                                     "c_in -7.0e-14 ratio 1\nblock: code 24"))
    values, _ = model_fit.parameters(rows, 2.5e-12, 1.4e8, 1.5e8, 1.0, 0.0, 21)
    assert values["C_IN"] == pytest.approx(-7.0e-14)
    assert values["C_Q"] == pytest.approx(-3.4e-14)


def test_block_table_refuses_garbled_and_missing():
    with pytest.raises(model_fit.FitError):
        model_fit.block_table(block_log(garble=3))
    with pytest.raises(model_fit.FitError):
        model_fit.block_table(block_log(codes=model_fit.BLOCK_CODES[:-1]))
    with pytest.raises(model_fit.FitError):
        model_fit.block_table("")
    with pytest.raises(model_fit.FitError):
        model_fit.block_table(re.sub(r"g_q \S+", "g_q nan", block_log(), count=1))


def test_transistor_table_needs_seventeen_codes():
    lines = "".join(f"transistors: code {code} corner {250e3 + 8e3 * code:.0f} Hz\n" for code in range(10, 27))
    assert len(model_fit.transistor_table(lines)) == 17
    with pytest.raises(model_fit.FitError):
        model_fit.transistor_table(lines.split("\n", 1)[1])
    with pytest.raises(model_fit.FitError):
        model_fit.transistor_table(lines.replace("corner 330000", "corner inf"))


def test_largest_error_in_both_orders():
    transistors = {1: 100.0, 2: 200.0}
    above = model_fit.relative_errors(transistors, {1: 103.0, 2: 198.0})
    below = model_fit.relative_errors(transistors, {1: 99.0, 2: 194.0})
    assert max(abs(error) for error in above.values()) == pytest.approx(3.0)
    assert max(abs(error) for error in below.values()) == pytest.approx(3.0)
    assert below[2] == pytest.approx(-3.0)
    with pytest.raises(model_fit.FitError):
        model_fit.relative_errors(transistors, {1: 100.0})


def test_corner_file_holds_every_parameter(tmp_path):
    values, _ = fitted(block_log())
    path = tmp_path / "corner.sv"
    model_fit.write_corner(path, "tt", values)
    text = path.read_text()
    for name in ("I_PEDESTAL", "I_STEP", "R_GATE", "K", "V_T", "SLOPE", "THETA", "C_IN", "C_Q",
                 "C1", "C2", "W_T1", "W_T2", "GAIN", "OFFSET"):
        assert f"localparam real {name} = " in text
    assert numpy.isfinite(values["THETA"])


def test_nearest_code_needs_eight_either_side():
    window = {code: 200e3 + 6e3 * code for code in range(9, 28)}
    assert model_fit.nearest_code(window) == 17
    shifted = {code: 200e3 + 6e3 * (code - 6) for code in range(10, 29)}
    with pytest.raises(model_fit.FitError):
        model_fit.nearest_code(shifted)
    low_end = {code: 290e3 + 6e3 * code for code in range(0, 19)}
    assert model_fit.nearest_code(low_end) == 2


def test_predicted_code_follows_the_capacitors():
    rows = model_fit.block_table(block_log())
    values, _ = model_fit.parameters(rows, 2.5e-12, 1e15, 1e15, 1.0, 0.0, 32)
    code = model_fit.predicted_code(rows, 2.5e-12)
    assert abs(model_fit.predicted_corner(values, code) / 300e3 - 1) < 0.03
    assert model_fit.predicted_code(rows, 2.75e-12) > code
    assert model_fit.predicted_corner(values, 40) > model_fit.predicted_corner(values, 20)


def test_capacitor_units_from_the_integrators():
    assert model_fit.capacitor_units(model_fit.INTEGRATORS.read_text()) == (4, 8)
    text = ("xc1p1 a b cap_cmim w=40.82u l=40.82u\nxc1p2 a b cap_cmim w=40.82u l=40.82u\n"
            "xc2p1 c d cap_cmim w=40.82u l=40.82u\n")
    assert model_fit.capacitor_units(text) == (2, 1)
    with pytest.raises(model_fit.FitError):
        model_fit.capacitor_units(text.replace("w=40.82u l=40.82u\nxc2p1", "w=30u l=30u\nxc2p1"))
    with pytest.raises(model_fit.FitError):
        model_fit.capacitor_units(text.replace("xc2p1", "xc3p1"))


def test_span_missing_names_the_codes_to_run():
    window = {code: 200e3 + 6e3 * code for code in range(17, 36)}
    assert model_fit.span_missing(window) == list(range(9, 17))
    window.update({code: 200e3 + 6e3 * code for code in range(9, 17)})
    assert model_fit.span_missing(window) == []
    top = {code: 200e3 + 1.6e3 * code for code in range(45, 64)}
    assert model_fit.span_missing(top) == []
