#!/usr/bin/env python3
"""Run one command bench in one ngspice process and print its figures.

The deck is benches/BENCH.spice with the corner's header and the cells' netlist
included after its title line, and the nearest-code search pasted where a line
reads @search, and figures of an earlier deck where a line holds @@NAME. Lines that the deck echoes as 'figure NAME = VALUE' are printed
as figures; records that it writes are measured here.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import thd  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402
import model_fit  # noqa: E402
import probes  # noqa: E402

FAILURES = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                      r"is not a valid .* line|undefined parameter|unable to open|could not find|"
                      r"\bfailed!|operating point failed|measure .* failed|could not be simulated", re.I | re.M)
STOP = (re.compile(r"^doAnalyses: TRAN:  Timestep too small;.*\n", re.M),
        re.compile(r"^tran simulation\(s\) aborted\n", re.M))
FIGURE = re.compile(r"^figure (\w+) = (\S+)\s*$", re.M)
NUMBER = re.compile(r"^-?\d+(\.\d*)?([eE][-+]?\d+)?$")
FALLBACK = "Transient op started"
fallbacks = 0


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def taken(found, name):
    if name not in (found or {}):
        raise BenchError(f"the deck asks for the figure {name}, which the first deck did not print")
    return f"{found[name]:.9g}"


def corner_nodesets():
    return ROOT / "benches" / "nodesets" / f"{environment('SIGNOFF_CORNER')}.spice"


def block_nodesets(folder):
    """The corner's nodesets on the bias block, the DAC and the up-shifters, for
    testbenches that hold those blocks at the top level."""
    lines = []
    for line in corner_nodesets().read_text().splitlines():
        match = re.match(r"\.nodeset v\(xdut\.((xbias|xdac|xshift[0-5])\..*|iu|iped|d[0-5]|m[0-3])\)", line)
        if match:
            lines.append(line.replace(f"v(xdut.{match[1]})", f"v({match[1]})", 1))
        elif line.startswith(".param") or line.startswith(".nodeset v(iref)"):
            lines.append(line)
    path = folder / "block_nodesets.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(bench, header, netlist, folder, found=None):
    source = ROOT / "benches" / f"{bench}.spice"
    try:
        lines = source.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {source}: {error.strerror}") from None
    pasted = {
        "@search": lambda: (ROOT / "benches" / "search.control").read_text().splitlines(),
        "@probes": lambda: [f'.include "{probes.write(netlist, folder)}"'],
        "@loops": lambda: probes.control(),
        "@operating": lambda: probes.operating(),
        "@nodesets": lambda: [f'.include "{probes.nodesets(folder)}"'],
        "@corner": lambda: [f'.include "{corner_nodesets()}"'],
        "@blocks": lambda: [f'.include "{block_nodesets(folder)}"'],
        "@probed_corner": lambda: [f'.include "{probes.corner(corner_nodesets(), folder)}"'],
    }
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        if line.strip() in pasted:
            out += pasted[line.strip()]()
        else:
            out.append(re.sub(r"@@(\w+)", lambda match: taken(found, match[1]), line.replace("$ROOT", str(ROOT))))
    return "\n".join(out) + "\n"


def simulate(bench, folder, found=None):
    global fallbacks
    text = deck(bench, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder, found)
    path = folder / f"{bench}.deck.spice"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)
    fallbacks += log.count(FALLBACK)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / (bench + '.log')}")
    checked = retried(log)
    if bench == "autotune":
        checked, count = reversals(log)
        if count:
            print(f"note: ngspice stepped Icarus back {count} times, each from a falling clock edge")
    problem = FAILURES.search(checked)
    if problem:
        line = checked[checked.rfind("\n", 0, problem.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"ngspice reported '{line}'; see {folder / (bench + '.log')}")
    if "Note: Simulation executed from .control section" not in log and "search failed" not in log:
        raise BenchError(f"the control block did not finish; see {folder / (bench + '.log')}")
    return log


def retried(log):
    """The log less one stop for each transient that the deck reran (its 'retry:' lines)."""
    count = len(re.findall(r"^retry: ", log, re.M))
    if not count:
        return log
    for pattern in STOP:
        log, removed = pattern.subn("", log, count=count)
        if removed < count:
            raise BenchError("the deck reran a transient that had not stopped")
    return log


def figures(log):
    found = {}
    for name, value in FIGURE.findall(log):
        if not NUMBER.match(value):
            raise BenchError(f"figure {name} is '{value}', not a number")
        found[name] = float(value)
    return found


def distortion(folder, name, frequency, periods=4):
    time, value = thd.read(folder / name)
    return thd.distortion(time, value, frequency, periods)


def post_thd(folder, found):
    # three periods after 20 us gave the same figures within 1e-6 dB as four after 50 us
    result = distortion(folder, "thd_record.txt", 20e3, periods=3)
    found.update({key: result[key] for key in ("thd_db", "hd2_db", "hd3_db")})
    found["amplitude_vppd"] = 2 * result["amplitude"]
    floor = distortion(folder, "floor_record.txt", 20e3, periods=3)
    found["floor_db"] = floor["thd_db"]
    # common-mode tones at the signal frequency, which the cells' body effect turns into HD2
    for node in ("ocm", "x1cm"):
        time, common = thd.read(folder / f"{node}_record.txt")
        found[f"{node}_mv"] = 1e3 * thd.tone(time, common, 20e3, time[-1] - 3 / 20e3, time[-1])


def post_compare(folder, found):
    linear = distortion(folder, "linear_record.txt", 20e3)
    plain = distortion(folder, "plain_record.txt", 20e3)
    found["thd_linear_db"] = linear["thd_db"]
    found["thd_plain_db"] = plain["thd_db"]
    found["hd3_linear_db"] = linear["hd3_db"]
    found["hd3_plain_db"] = plain["hd3_db"]
    found["thd_gain_db"] = plain["thd_db"] - linear["thd_db"]


def post_function(folder, found):
    output = thd.read(folder / "function_output.txt")
    source = thd.read(folder / "function_input.txt")
    gains = {}
    for frequency in (100e3, 3e6):
        sent = thd.tone(*source, frequency, 10e-6, 30e-6)
        got = thd.tone(*output, frequency, 10e-6, 30e-6)
        gains[frequency] = 20 * math.log10(got / sent)
    found["gain_100k_db"] = gains[100e3]
    found["gain_3m_db"] = gains[3e6]
    if abs(gains[100e3]) <= 1.0:
        found["rejection_db"] = gains[100e3] - gains[3e6]
    else:
        print(f"function: the 100 kHz gain is {gains[100e3]:.2f} dB, more than 1 dB from unity, so rejection is not printed")


def post_model(folder, found):
    # the block runs pick nineteen codes around the code they put nearest 300 kHz;
    # where the transistors' own nearest code lacks eight on either side, the
    # missing codes run in a further process
    blocks = (folder / "model.log").read_text()
    centre = model_fit.predicted_code(model_fit.block_table(blocks), found["c_unit_pf"] * 1e-12)
    first = max(min(centre - 9, 63 - 18), 0)
    compared = simulate("model_compare", folder, dict(found, centre=centre, first=first, last=first + 18))
    found.update(figures(compared))
    for _ in range(2):
        missing = model_fit.span_missing(model_fit.transistor_table(compared))
        if not missing:
            break
        compared += simulate("model_compare", folder, dict(found, centre=-1, first=min(missing), last=max(missing)))
    (folder / "model_compare.log").write_text(compared)
    found["predicted_code"] = centre
    found.update(model_fit.compare(folder, environment("SIGNOFF_CORNER"), blocks, compared, found))


CLOCK_PERIOD = 1 / 3.6e6
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!\n", re.M)


def reversals(log):
    """The log without Icarus's time reversals, each checked to fall on a falling clock edge.

    When ngspice rejects the step that crossed a falling clock edge it steps back
    before an event that Icarus has already taken. The logic acts on rising edges
    only, so such a reversal changes nothing; one anywhere else fails the run.
    """
    count = 0
    for match in REVERSAL.finditer(log):
        phase = float(match[1]) / CLOCK_PERIOD % 1
        if abs(phase - 0.5) > 1e-3:
            raise BenchError(f"Icarus was stepped back from {match[1]} s, which is not a falling clock edge")
        count += 1
    return REVERSAL.sub("", log), count


def pre_autotune(folder):
    # the logic runs inside ngspice through d_cosim, which loads this compiled image
    sources = [ROOT / "rtl" / "autotune.sv", ROOT / "benches" / "autotune_cosim.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "autotune.vvp"), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")


def pre_stability(folder):
    # the operating point at each code, which every loop run then starts from
    simulate("stability_op", folder)


def post_autotune(folder, found):
    time, columns = edges.read(folder / "autotune_edges.txt", 12)
    *signals, vdd, dvdd = columns
    pairs = list(zip(signals[0::2], signals[1::2]))
    delays = edges.delays(time, pairs, dvdd[0] / 2, vdd[0] / 2, CLOCK_PERIOD / 2)
    found["shift_delay_ns"] = 1e9 * delays.max()
    found["skew_ns"] = 1e9 * (delays.max() - delays.min())


PRE = {"autotune": pre_autotune, "stability": pre_stability}
POST = {"thd": post_thd, "compare": post_compare, "function": post_function, "model": post_model,
        "autotune": post_autotune}
# a further deck that runs in its own process with the first one's figures; the
# plain copy has no mismatch draw to keep, and together the two copies made
# every operating point take ngspice's slowest fallback. The nearest code after
# the start-up search needs a reset at each code, which would load Icarus again,
# and a second process with the same seed holds the same mismatch draw.
AFTER = {"compare": "compare_plain", "autotune": "autotune_nearest"}


def main():
    if len(sys.argv) != 2:
        print("usage: run.py BENCH", file=sys.stderr)
        return 2
    bench = sys.argv[1]
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        if bench in PRE:
            PRE[bench](folder)
        log = simulate(bench, folder)
        for line in log.splitlines():
            if line.startswith("search"):
                print(line)
        found = figures(log)
        if "search failed" in log and not found:
            return 0
        if bench in AFTER:
            later = simulate(AFTER[bench], folder, found)
            for line in later.splitlines():
                if line.startswith("search"):
                    print(line)
            found.update(figures(later))
        if bench in POST:
            POST[bench](folder, found)
        # a transient operating point is no evidence of the right one
        found["fallbacks"] = fallbacks
    except (BenchError, thd.RecordError, model_fit.FitError, edges.EdgeError, probes.ProbeError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
