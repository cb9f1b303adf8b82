import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import probes  # noqa: E402
import run  # noqa: E402


def write_record(path, time, value):
    path.write_text("".join(f" {t:.12e}  {v:.12e}\n" for t, v in zip(time, value)))


def tones(folder, pass_gain, stop_gain):
    time = numpy.linspace(0, 30e-6, 30001)
    sent = 0.125 * numpy.sin(2 * math.pi * 100e3 * time) + 0.125 * numpy.sin(2 * math.pi * 3e6 * time)
    got = (pass_gain * 0.125 * numpy.sin(2 * math.pi * 100e3 * time + 0.3)
           + stop_gain * 0.125 * numpy.sin(2 * math.pi * 3e6 * time - 1.0))
    write_record(folder / "function_input.txt", time, sent)
    write_record(folder / "function_output.txt", time, got)


def test_rejection_from_tones(tmp_path):
    tones(tmp_path, 0.95, 0.01)
    found = {}
    run.post_function(tmp_path, found)
    assert found["gain_100k_db"] == pytest.approx(20 * math.log10(0.95), abs=0.01)
    assert found["rejection_db"] == pytest.approx(20 * math.log10(0.95 / 0.01), abs=0.05)


def test_rejection_withheld_off_unity(tmp_path):
    tones(tmp_path, 0.5, 0.001)
    found = {}
    run.post_function(tmp_path, found)
    assert "rejection_db" not in found
    assert found["gain_100k_db"] == pytest.approx(-6.02, abs=0.01)


def test_figures_refuse_garbled():
    assert run.figures("figure code = 20\nfigure error_pct = 1.5\n") == {"code": 20, "error_pct": 1.5}
    with pytest.raises(run.BenchError):
        run.figures("figure error_pct = 1.5x\n")


NETLIST = """
.subckt amp in out vdd vss
XM1 fb in tail vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 fb fb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
XM3 out fb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
XR1 fb vss vss rhigh w=1u l=10u m=1 b=0
.ends
"""


def test_split_moves_gate_only_loads():
    text = probes.split(NETLIST, "amp", ["fb"])
    assert text.startswith(".subckt amp_probe in out vdd vss fb fb_load")
    assert "XM3 out fb_load vdd vdd" in text
    assert "XM2 fb fb vdd vdd" in text
    assert "XR1 fb vss" in text


def test_split_refuses_net_without_load():
    with pytest.raises(probes.ProbeError):
        probes.split(NETLIST, "amp", ["tail"])
    with pytest.raises(probes.ProbeError):
        probes.split(NETLIST, "missing", ["fb"])


def write_operating(path, voltages):
    names = ["v(vdd)", "i(vsup)", *voltages, "v(n.xdut.xm1.nsg13_hv_nmos#di)"]
    values = [3.3, -1e-3, *voltages.values(), 0.5]
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.9e}"] + [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_nodesets_follow_the_code(tmp_path):
    write_operating(tmp_path / "operating_0.raw", {"v(xdut.y1p)": 1.01, "v(xdut.xcells.a3)": 1.0})
    write_operating(tmp_path / "operating_63.raw", {"v(xdut.y1p)": 0.99, "v(xdut.xcells.a3)": 1.0})
    lines = probes.nodesets(tmp_path).read_text().splitlines()
    assert ".nodeset v(vdd)={code == 0 ? 3.3 : 3.3}" in lines
    assert ".nodeset v(xdut.y1p)={code == 0 ? 1.01 : 0.99}" in lines
    assert not any("xcells" in line or "#" in line or "i(" in line for line in lines)


def test_nodesets_refuse_missing_point(tmp_path):
    write_operating(tmp_path / "operating_0.raw", {"v(xdut.y1p)": 1.01})
    with pytest.raises(probes.ProbeError):
        probes.nodesets(tmp_path)


def test_reversals_at_falling_edges_pass():
    period = run.CLOCK_PERIOD
    log = (f"ok\nError: time reversal ({13.5 * period:.9e}->{13.4 * period:.9e}) in Icarus Shim VPI!\n"
           f"Error: time reversal ({40.5 * period:.9e}->{40.45 * period:.9e}) in Icarus Shim VPI!\nend\n")
    checked, count = run.reversals(log)
    assert count == 2
    assert "reversal" not in checked
    assert run.FAILURES.search(checked) is None


def test_reversal_at_rising_edge_fails():
    period = run.CLOCK_PERIOD
    log = f"Error: time reversal ({14 * period:.9e}->{13.9 * period:.9e}) in Icarus Shim VPI!\n"
    with pytest.raises(run.BenchError):
        run.reversals(log)


def test_other_errors_still_fail():
    checked, count = run.reversals("Error: measure done_at failed\n")
    assert count == 0
    assert run.FAILURES.search(checked)


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 5.4e-06, timestep = 6.25e-20: trouble with node \"iref\"\ntran simulation(s) aborted\n"


def test_retried_stop_is_dropped():
    log = "retry: the transient stopped at 5.4e-06 s; rerun with 20 ns steps\nsearch: code 6 decision 0 V\n" + STOPPED
    assert run.FAILURES.search(run.retried(log)) is None


def test_stop_without_retry_stays():
    assert run.FAILURES.search(run.retried(STOPPED)) is not None


def test_second_stop_after_retry_stays():
    log = "retry: the transient stopped at 5.4e-06 s; rerun with 20 ns steps\n" + STOPPED + STOPPED
    assert run.FAILURES.search(run.retried(log)) is not None


def test_retry_without_stop_fails():
    with pytest.raises(run.BenchError):
        run.retried("retry: the transient stopped at 5.4e-06 s; rerun with 20 ns steps\n")
