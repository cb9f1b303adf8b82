#!/usr/bin/env python3
"""Testbench and reset test of the start-up search logic in Icarus Verilog: logic.py"""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = sorted((ROOT / "model" / "corners").glob("*.sv"))
SHIFTED = "ff_cold"
SHIFTS = (-3, 3, 7)
TIMEOUT = 600
WORKERS = 2


class BenchError(Exception):
    pass


def shifted_corner(corner_file, steps, folder):
    """Writes a copy of a corner file whose pedestal current is moved by a number of DAC steps."""
    text = pathlib.Path(corner_file).read_text()
    step = re.search(r"localparam real I_STEP = (\S+);", text)
    pedestal = re.search(r"localparam real I_PEDESTAL = (\S+);", text)
    name = re.search(r'localparam string CORNER = "([^"]*)";', text)
    if not (step and pedestal and name):
        raise BenchError(f"{corner_file}: no I_STEP, I_PEDESTAL or CORNER")
    moved = float(pedestal.group(1)) + steps * float(step.group(1))
    label = f"{name.group(1)}_pedestal{steps:+g}"
    text = text.replace(pedestal.group(0), f"localparam real I_PEDESTAL = {moved:.9e};")
    text = text.replace(name.group(0), f'localparam string CORNER = "{label}";')
    path = folder / f"{label}.sv"
    path.write_text(text)
    return path


def simulate(name, sources, folder):
    build = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT), "-o", str(build)] + [str(source) for source in sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{name}: iverilog failed: {(done.stdout + done.stderr).strip()[-600:]}")
    try:
        done = subprocess.run(["vvp", "-n", str(build)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end after {TIMEOUT} s")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {done.returncode}")
    return done.stdout


def count(text, label, name):
    """The one value printed as 'label = N' by a finished run."""
    values = re.findall(rf"^{re.escape(label)} = (\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} lines of '{label} = N'")
    return int(values[0])


def bench_failures(text, name):
    checks = count(text, "checks", name)
    failed = count(text, "failed", name)
    listed = len(re.findall(r"^check .* FAIL ", text, re.M))
    if checks == 0 or failed != listed:
        raise BenchError(f"{name}: {checks} checks, {failed} failed, {listed} listed as failed")
    return failed


def reset_unknown(text, name):
    if count(text, "samples", name) == 0:
        raise BenchError(f"{name}: no output was sampled")
    return count(text, "unknown outputs", name)


def run_bench(corner_file, folder):
    name = f"autotune_tb_{pathlib.Path(corner_file).stem}"
    sources = [corner_file, ROOT / "model/orrery_tune.sv", ROOT / "rtl/autotune.sv", ROOT / "rtl/autotune_tb.sv"]
    text = simulate(name, sources, folder)
    lines = [line for line in text.splitlines() if line.startswith("run ") or line.startswith("check ") and " FAIL " in line]
    return bench_failures(text, name), lines


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not CORNERS:
            raise BenchError("model/corners holds no corner file")
        corners = list(CORNERS)
        base = ROOT / "model" / "corners" / f"{SHIFTED}.sv"
        corners += [shifted_corner(base, steps, folder) for steps in SHIFTS]
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            benches = [pool.submit(run_bench, corner, folder) for corner in corners]
            reset = pool.submit(simulate, "autotune_reset_tb", [ROOT / "rtl/autotune.sv", ROOT / "rtl/autotune_reset_tb.sv"], folder)
            failures = 0
            for bench in benches:
                failed, lines = bench.result()
                failures += failed
                print("\n".join(lines))
            unknown = reset_unknown(reset.result(), "autotune_reset_tb")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
