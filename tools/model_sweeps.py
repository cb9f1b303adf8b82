#!/usr/bin/env python3
"""Corner frequency of every code from the real-number model: model_sweeps.py FOLDER CORNER_FILE..."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
LINE = re.compile(r"^fc code (\d+) = (\S+)\s*$", re.M)
TARGET = 300e3


class SweepError(Exception):
    pass


def sweep(corner_file, folder):
    name = pathlib.Path(corner_file).stem
    build = folder / f"{name}.vvp"
    sources = [str(corner_file), "model/orrery_tune.sv", "model/corner_frequency_tb.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(build)] + sources, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"{corner_file}: iverilog failed: {(done.stdout + done.stderr).strip()[-400:]}")
    done = subprocess.run(["vvp", "-n", str(build), "+first=0", "+last=63"], cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.txt").write_text(done.stdout)
    if done.returncode != 0:
        raise SweepError(f"{corner_file}: the model's bench exited with {done.returncode}")
    corners = {int(code): float(value) for code, value in LINE.findall(done.stdout)}
    if sorted(corners) != list(range(64)):
        raise SweepError(f"{corner_file}: the bench gave {len(corners)} codes, not 64")
    return name, [corners[code] for code in range(64)]


def summary(corners):
    steps = [(corners[code] / corners[code - 1] - 1) * 100 for code in range(1, 64)]
    nearest = min(range(64), key=lambda code: abs(corners[code] - TARGET))
    return {
        "fc_0_khz": corners[0] / 1e3,
        "fc_63_khz": corners[63] / 1e3,
        "nearest": nearest,
        "error_pct": abs(corners[nearest] - TARGET) / TARGET * 100,
        "step_max_pct": max(steps),
        "step_min_pct": min(steps),
    }


def main(arguments):
    if len(arguments) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments[0]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print("| corner | fc at code 0 (kHz) | fc at code 63 (kHz) | nearest code | its error (%) | largest step (%) | least step (%) |")
    print("|---|---|---|---|---|---|---|")
    try:
        for corner_file in arguments[1:]:
            name, corners = sweep(corner_file, folder)
            row = summary(corners)
            print(f"| {name} | {row['fc_0_khz']:.1f} | {row['fc_63_khz']:.1f} | {row['nearest']} | "
                  f"{row['error_pct']:.2f} | {row['step_max_pct']:.2f} | {row['step_min_pct']:.2f} |")
    except SweepError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
