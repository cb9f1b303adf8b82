#!/usr/bin/env python3
"""Type out the results table of a signoff run as Markdown.

Reads the rows of signoff/orrery_tune.toml (with the limits it includes) and the
figures that the run left in build/signoff/NAME/spec/values.csv. Sampled rows
show the row's statistic, or the worst sample, at each corner.
"""
import argparse
import csv
import math
import pathlib
import statistics
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# figures of the real-number model against the transistors, which signoff tags by the transistors' netlist
MODEL_ROWS = {"model"}


def rows(config):
    found = []
    text = tomllib.loads(config.read_text())
    for name in [text.get("include")] if isinstance(text.get("include"), str) else text.get("include", []):
        found += tomllib.loads((config.parent.parent / name).read_text()).get("spec", [])
    return found + text.get("spec", [])


def figures(path):
    values = {}
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            where = record["where"]
            corner = where.split(",")[0].split(" sample")[0].strip()
            try:
                number = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: row {record['row']} at {where} has the value '{record['value']}'") from None
            values.setdefault((record["row"], corner), []).append((number, "sigma" in where))
            values.setdefault((record["row"], "netlist"), set()).add(record.get("netlist") or "unknown")
    return values


def worst(row, numbers):
    if row.get("statistic") == "sigma":
        return statistics.pstdev(numbers) if len(numbers) > 1 else math.nan
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" not in row:
        return min(numbers)
    centre = (row["max"] + row["min"]) / 2
    return max(numbers, key=lambda number: abs(number - centre))


def met(row, value):
    return (math.isfinite(value) and ("max" not in row or value <= row["max"])
            and ("min" not in row or value >= row["min"]))


def table(config, values):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | netlist | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows(config):
        if "min" in row and "max" in row:
            limit = f"{row['min']:g} to {row['max']:g}"
        else:
            limit = f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"
        # a sampled row without corners is run at typical alone
        wanted = row.get("corners", ("tt",) if "samples" in row else CORNERS)
        cells, verdicts = [], []
        for corner in CORNERS:
            entries = values.get((row["name"], corner))
            if corner not in wanted:
                cells.append("")
            elif not entries:
                cells.append("not run")
                verdicts.append(False)
            else:
                if len(entries) == 1 and entries[0][1]:
                    value = entries[0][0]
                else:
                    value = worst(row, [number for number, _ in entries])
                cells.append(f"{value:.3g}")
                verdicts.append(met(row, value))
        status = "met" if verdicts and all(verdicts) else "not met"
        if row.get("stretch"):
            status += " (stretch)"
        unit = f" {row['unit']}" if row.get("unit") else ""
        netlist = ", ".join(sorted(values.get((row["name"], "netlist"), ())))
        if row["name"] in MODEL_ROWS and netlist:
            netlist = "model"
        lines.append(f"| {row['name']} | {limit}{unit} | " + " | ".join(cells) + f" | {netlist} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/orrery_tune.toml"))
    parser.add_argument("--values", type=pathlib.Path, default=pathlib.Path("build/signoff/orrery_tune/spec/values.csv"))
    options = parser.parse_args()
    try:
        values = figures(options.values)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"results: cannot read {options.values}: {error}")
    print(table(options.config, values))


if __name__ == "__main__":
    main()
