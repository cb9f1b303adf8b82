"""Fit the real-number model to the block runs and compare it with the transistors."""
import math
import pathlib
import re
import subprocess

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

BLOCK = re.compile(r"^block: code (\d+) i_cell (\S+) v_c (\S+) g_q (\S+) c_q (\S+) g_in (\S+) c_in (\S+) ratio (\S+)\s*$", re.M)
FIELDS = ("code", "i_cell", "v_c", "g_q", "c_q", "g_in", "c_in", "ratio")
TRANSISTORS = re.compile(r"^transistors: code (\d+) corner (\S+) Hz\s*$", re.M)
MODEL_LINE = re.compile(r"^fc code (\d+) = (\S+)\s*$", re.M)
BLOCK_CODES = [0, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60, 63]
INTEGRATORS = ROOT / "spice" / "integrators.spice"
UNIT = re.compile(r"^(xc[12]p)\d+\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", re.M | re.I)
TARGET = 300e3
SPAN = 8


class FitError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{what} is {text}")
    return value


def block_table(log):
    rows = [dict(zip(FIELDS, [int(match[0])] + [number(value, name) for name, value in zip(FIELDS[1:], match[1:])]))
            for match in BLOCK.findall(log)]
    if [row["code"] for row in rows] != BLOCK_CODES:
        raise FitError(f"the block runs gave codes {[row['code'] for row in rows]}, not {BLOCK_CODES}")
    return rows


def transistor_table(log):
    found = {int(code): number(corner, f"the corner at code {code}") for code, corner in TRANSISTORS.findall(log)}
    if len(found) < 2 * SPAN + 1:
        raise FitError(f"the transistors gave corners at {len(found)} codes, fewer than {2 * SPAN + 1}")
    return found


def capacitor_units(text):
    """Units of C1 and C2 on the p side, each the size of the unit that the block run reads."""
    counts = {"xc1p": 0, "xc2p": 0}
    for name, size in UNIT.findall(text):
        if size.split() != ["w=40.82u", "l=40.82u"]:
            raise FitError(f"a capacitor unit of {name} is '{size.strip()}', not the 40.82 um square the block run reads")
        counts[name.lower()] += 1
    if not all(counts.values()):
        raise FitError(f"no C1 or C2 units found among the integrators: {counts}")
    return counts["xc1p"], counts["xc2p"]


def overdrive(v_c, v_t, slope):
    # weak to strong inversion in one expression: V_c - V_T far above V_T, exponential below
    return 2 * slope * numpy.log1p(numpy.exp((v_c - v_t) / (2 * slope)))


def channel_law(v_c, k, v_t, slope, theta):
    drive = overdrive(v_c, v_t, slope)
    return k * drive / (1 + theta * drive)


def fit_channel(v_c, g_channel):
    # For a trial V_T and slope, 1/G = (1/K) / drive + THETA / K is a straight line;
    # keep the trial of least relative error, on a coarse grid and then a fine one.
    def error_at(v_t, slope):
        drive = overdrive(v_c, v_t, slope)
        inverse_k, theta_over_k = numpy.polyfit(1 / drive, 1 / g_channel, 1)
        k, theta = 1 / inverse_k, theta_over_k / inverse_k
        if numpy.any(1 + theta * drive <= 0):
            return None
        return numpy.max(numpy.abs(k * drive / (1 + theta * drive) / g_channel - 1)), k, v_t, slope, theta

    def search(v_ts, slopes, best):
        for slope in slopes:
            for v_t in v_ts:
                trial = error_at(v_t, slope)
                if trial and (best is None or trial[0] < best[0]):
                    best = trial
        return best

    best = search(numpy.linspace(v_c.min() - 1.0, v_c.max(), 60), numpy.linspace(0.01, 0.2, 39), None)
    if best is None:
        raise FitError("no conductance law fits the block runs")
    _, _, v_t, slope, _ = best
    best = search(numpy.linspace(v_t - 0.03, v_t + 0.03, 61), numpy.linspace(max(slope - 0.01, 0.005), slope + 0.01, 41), best)
    return best


def parameters(rows, c_unit, w_t1, w_t2, gain, output_offset, code):
    codes = numpy.array([row["code"] for row in rows], float)
    current = numpy.array([row["i_cell"] for row in rows])
    v_c = numpy.array([row["v_c"] for row in rows])
    g_in = numpy.array([row["g_in"] for row in rows])
    g_q = numpy.array([row["g_q"] for row in rows])

    i_step, i_pedestal = numpy.polyfit(codes, current, 1)
    r_gate = 2 * numpy.sum(v_c * current) / numpy.sum(current * current)
    _, k, v_t, slope, theta = fit_channel(v_c, g_in)

    # whole law, code to conductance, against the block runs
    v_law = (i_pedestal + codes * i_step) * r_gate / 2
    g_law = channel_law(v_law, k, v_t, slope, theta)
    law_error = max(numpy.max(numpy.abs(g_law / g_in - 1)), numpy.max(numpy.abs((g_law + 1 / (2 * r_gate)) / g_q - 1)))

    nearest = min(rows, key=lambda row: abs(row["code"] - code))
    c1_units, c2_units = capacitor_units(INTEGRATORS.read_text())
    return {
        "I_PEDESTAL": i_pedestal, "I_STEP": i_step, "R_GATE": r_gate,
        "K": k, "V_T": v_t, "SLOPE": slope, "THETA": theta,
        "C_IN": nearest["c_in"], "C_Q": nearest["c_q"],
        "C1": c1_units * c_unit, "C2": c2_units * c_unit,
        "W_T1": w_t1, "W_T2": w_t2,
        "GAIN": gain, "OFFSET": output_offset / gain,
    }, law_error * 100


def response(values, code, frequency):
    """|H(j 2 pi f)| of the model's equations, the summing nodes eliminated."""
    s = 2j * math.pi * frequency
    v_c = (values["I_PEDESTAL"] + code * values["I_STEP"]) * values["R_GATE"] / 2
    g = channel_law(v_c, values["K"], values["V_T"], values["SLOPE"], values["THETA"])
    y_in = g + s * values["C_IN"]
    y_q = g + 1 / (2 * values["R_GATE"]) + s * values["C_Q"]
    p1 = y_q + s * values["C1"] + s / values["W_T1"] * (2 * y_in + y_q + s * values["C1"])
    p2 = s * values["C2"] + s / values["W_T2"] * (y_q + s * values["C2"])
    return abs(values["GAIN"] * y_in * y_q / (y_in * y_q + p1 * p2))


def predicted_corner(values, code):
    reference = response(values, code, 10e3)
    low, high = 10e3, 100e6
    for _ in range(60):
        middle = math.sqrt(low * high)
        if response(values, code, middle) / reference > 10 ** (-3.0103 / 20):
            low = middle
        else:
            high = middle
    return low


def predicted_code(rows, c_unit):
    """The code that the block runs put nearest to 300 kHz, with ideal OTAs."""
    values, _ = parameters(rows, c_unit, 1e15, 1e15, 1.0, 0.0, 32)
    return min(range(64), key=lambda code: abs(predicted_corner(values, code) - TARGET))


def write_corner(path, corner, values):
    lines = [f"// written by benches/model_fit.py from the block runs at corner {corner}",
             "package orrery_tune_corner;",
             f'  localparam string CORNER = "{corner}";']
    lines += [f"  localparam real {name} = {value:.9e};" for name, value in values.items()]
    lines.append("endpackage")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, corner_file, first, last):
    build = folder.resolve() / "model.vvp"
    sources = [str(corner_file), str(MODEL / "orrery_tune.sv"), str(MODEL / "corner_frequency_tb.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(build)] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FitError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-500:]}")
    done = subprocess.run(["vvp", "-n", str(build), f"+first={first}", f"+last={last}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "model_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FitError(f"the model's bench exited with {done.returncode}; see {folder / 'model_tb.log'}")
    found = {int(code): number(value, f"the model's corner at code {code}")
             for code, value in MODEL_LINE.findall(done.stdout)}
    if sorted(found) != list(range(first, last + 1)):
        raise FitError(f"the model's bench gave codes {sorted(found)}, not {first} to {last}")
    return found


def relative_errors(transistors, model):
    missing = sorted(set(transistors) - set(model))
    if missing:
        raise FitError(f"the model gave no corner at codes {missing}")
    return {code: (model[code] - transistors[code]) / transistors[code] * 100 for code in sorted(transistors)}


def span_missing(transistors):
    """Codes still to run so that the nearest code has SPAN compared codes on either side."""
    code = min(transistors, key=lambda each: abs(transistors[each] - TARGET))
    wanted = range(max(code - SPAN, 0), min(code + SPAN, 63) + 1)
    return [each for each in wanted if each not in transistors]


def nearest_code(transistors):
    missing = span_missing(transistors)
    if missing:
        raise FitError(f"the transistors' nearest code lacks compared codes {missing}")
    return min(transistors, key=lambda each: abs(transistors[each] - TARGET))


def compare(folder, corner, blocks_log, compare_log, found):
    rows = block_table(blocks_log)
    transistors = transistor_table(compare_log)
    code = nearest_code(transistors)
    values, law_error = parameters(rows, found["c_unit_pf"] * 1e-12, found["w_t1"], found["w_t2"],
                                   found["dc_gain"], found["output_offset_mv"] * 1e-3, code)
    corner_file = folder / "orrery_tune_corner.sv"
    write_corner(corner_file, corner, values)
    first, last = min(transistors), max(transistors)
    model = run_model(folder, corner_file, first, last)

    errors = relative_errors(transistors, model)
    for each, error in errors.items():
        print(f"compare: code {each} transistors {transistors[each] / 1e3:.3f} kHz "
              f"model {model[each] / 1e3:.3f} kHz error {error:+.3f} %")
    worst = max(abs(error) for error in errors.values())
    return {
        "code": code,
        "fc_error_pct": worst,
        "fc_khz": transistors[code] / 1e3,
        "fc_model_khz": model[code] / 1e3,
        "law_error_pct": law_error,
        "i_step_na": values["I_STEP"] * 1e9,
        "i_pedestal_ua": values["I_PEDESTAL"] * 1e6,
        "w_t1_mhz": values["W_T1"] / (2 * math.pi * 1e6),
        "w_t2_mhz": values["W_T2"] / (2 * math.pi * 1e6),
    }
