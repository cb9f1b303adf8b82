#!/usr/bin/env python3
"""Type the corner nodeset files benches/nodesets/CORNER.spice.

Runs testbench operating through signoff at each corner and at the codes below,
and fits every node voltage as a constant plus one step for each code bit, so
that the nodesets follow the fixture's code parameter. Nodes inside the array
and the common-mode sense strings are left out, as in the stability testbench.
"""
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import probes  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = (0, 1, 2, 4, 8, 16, 32, 63)
CHECK = 27
PINS = ("iref", "inp", "inn", "outp", "outn")
SMALLEST = 1e-4
SCATTER = 0.05
RUNS = ROOT / "build" / "signoff" / "orrery_tune.sim.operating" / "spec" / "operating"


def bits(code):
    return [1.0] + [float((code >> bit) & 1) for bit in range(6)]


def point(corner, code):
    folder = RUNS / f"{corner}_code_{code}.0"
    fallback = "Transient op started" in (folder / "run.log").read_text()
    return probes.raw_voltages(folder / "operating.raw"), fallback


def fitted(corner):
    points = {}
    for code in CODES + (CHECK,):
        points[code], fallback = point(corner, code)
        if fallback:
            print(f"note: {corner} code {code} came from the transient operating point")
    nodes = sorted(node for node in points[CODES[0]]
                   if node in PINS or node.startswith("xdut.") and not node.startswith(probes.UNSET))
    design = numpy.array([bits(code) for code in CODES])
    volts = numpy.array([[points[code][node] for node in nodes] for code in CODES])
    terms = numpy.linalg.lstsq(design, volts, rcond=None)[0]

    # A node that the fit misses by more than SCATTER holds no code dependence of
    # its own (the injector's switch nodes with every switch off settle anywhere
    # in a transient operating point), so it takes its median alone.
    scattered = abs(volts - design @ terms).max(axis=0) > SCATTER
    terms[:, scattered] = 0
    terms[0, scattered] = numpy.median(volts[:, scattered], axis=0)
    check = numpy.array(bits(CHECK)) @ terms
    error = max(abs(check[index] - points[CHECK][node]) for index, node in enumerate(nodes))
    print(f"{corner}: {len(nodes)} nodesets, {scattered.sum()} by median, largest error {error * 1e3:.0f} mV at code {CHECK}")
    return nodes, terms


def write(corner, nodes, terms):
    lines = [f"* {corner}: nodesets fitted on the code bits, typed by tools/nodesets.py"]
    lines += [f".param nodeset_bit{bit}={{floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})}}"
              for bit in range(6)]
    for index, node in enumerate(nodes):
        value = f"{terms[0, index]:.6g}"
        steps = "".join(f"{terms[bit + 1, index]:+.6g}*nodeset_bit{bit}"
                        for bit in range(6) if abs(terms[bit + 1, index]) > SMALLEST)
        lines.append(f".nodeset v({node})={{{value}{steps}}}" if steps else f".nodeset v({node})={value}")
    (ROOT / "benches" / "nodesets" / f"{corner}.spice").write_text("\n".join(lines) + "\n")


def main():
    if "--no-run" not in sys.argv:
        codes = ",".join(str(code) for code in CODES + (CHECK,))
        subprocess.run(["signoff", "sim", "signoff/orrery_tune.toml", "operating", "--corner", ",".join(CORNERS),
                        "--at", f"code={codes}"], cwd=ROOT, check=True)
    (ROOT / "benches" / "nodesets").mkdir(exist_ok=True)
    for corner in CORNERS:
        write(corner, *fitted(corner))


if __name__ == "__main__":
    main()
