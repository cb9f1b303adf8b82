#!/usr/bin/env python3
"""Core time of a sign-off or simulation folder, read from its run folders.

Each run folder holds the cells.spice that signoff writes before the run starts;
the run ends with the last file written into the folder. One run is one ngspice
process on one core, so its span is its core time.
"""
import pathlib
import sys


def runs(top):
    for cells in sorted(top.rglob("cells.spice")):
        folder = cells.parent
        written = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
        yield folder.parent.relative_to(top), written - cells.stat().st_mtime


def table(top):
    groups = {}
    for group, seconds in runs(top):
        groups.setdefault(str(group), []).append(seconds)
    return groups


def main():
    if len(sys.argv) != 2:
        print("usage: core_time.py FOLDER", file=sys.stderr)
        return 2
    top = pathlib.Path(sys.argv[1])
    groups = table(top)
    if not groups:
        print(f"{top} holds no run folder", file=sys.stderr)
        return 1
    print("| testbench | runs | core-s | longest (s) |")
    print("|---|---|---|---|")
    for group, spans in sorted(groups.items(), key=lambda item: -sum(item[1])):
        print(f"| {group} | {len(spans)} | {sum(spans):.0f} | {max(spans):.0f} |")
    total = sum(sum(spans) for spans in groups.values())
    print(f"| all | {sum(len(spans) for spans in groups.values())} | {total:.0f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
