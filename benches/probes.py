"""Loop breaks for the stability testbench.

Each loop is opened in place by Middlebrook's double injection: a 0 V source in
series at the break, with the driving side on its plus node, and a current
source into the load side. Both are off until the control block turns one on.
The breaks go into a copy of the filter's netlist written into the run folder;
the product's files are read, never changed.
"""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]

# nets inside a cell whose gate-only loads move to NET_load, so a loop can be
# opened between the device that drives the net and the gates it feeds
SPLITS = {
    "ota": ["cmfb"],
    "bias": ["u_fb", "p_top", "cm"],
}
CODES = (0, 63)
SWEEP = "ac dec 40 1k 1g"


class ProbeError(Exception):
    pass


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise ProbeError(f"the netlist has no .subckt {name}")
    return match[1].split(), match[2]


def split(text, cell, nets):
    """The cell as CELL_probe, with each net's gate-only loads on NET_load and both as extra ports."""
    ports, body = subcircuit(text, cell)
    lines, moved = [], {net: 0 for net in nets}
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and re.match(r"sg13_hv_[np]mos$", words[5], re.I):
            drain, gate = words[1], words[2]
            if gate in moved and drain != gate:
                words[2] = gate + "_load"
                moved[gate] += 1
                line = " ".join(words)
        lines.append(line)
    for net, count in moved.items():
        if not count:
            raise ProbeError(f"no gate-only load sits on {net} in {cell}, so that loop cannot be opened there")
    extra = [name for net in nets for name in (net, net + "_load")]
    return "\n".join([f".subckt {cell}_probe {' '.join(ports + extra)}", *lines, f".ends {cell}_probe"])


def integrators():
    text = (ROOT / "spice" / "integrators.spice").read_text()
    pattern = re.compile(r"(?m)^(xota(\d)) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) ota$")
    found = pattern.findall(text)
    if len(found) != 2:
        raise ProbeError("spice/integrators.spice does not hold the two OTA instances this bench breaks")

    def probed(match):
        name, index, vdd, vss, inp, inn, outp, outn, vcm, bias = match.groups()
        driven = [f"o{index}p", f"o{index}n"]
        cmfb = [f"cmfb{index}", f"cmfb{index}_load"]
        return "\n".join([
            f"{name} {vdd} {vss} {inp} {inn} {' '.join(driven)} {vcm} {bias} {' '.join(cmfb)} ota_probe",
            f"vdm{index}p o{index}p {outp} dc 0 ac {{dmv{index}}}",
            f"vdm{index}n o{index}n {outn} dc 0 ac {{-dmv{index}}}",
            f"idm{index}p 0 {outp} dc 0 ac {{dmi{index}}}",
            f"idm{index}n 0 {outn} dc 0 ac {{-dmi{index}}}",
            f"vcm{index} cmfb{index} cmfb{index}_load dc 0 ac {{cmv{index}}}",
            f"icm{index} 0 cmfb{index}_load dc 0 ac {{cmi{index}}}",
        ])

    text = pattern.sub(probed, text)
    return re.sub(r"(?m)^(\.subckt|\.ends) integrators\b", r"\1 integrators_probe", text)


def top():
    text = (ROOT / "spice" / "orrery_tune.spice").read_text()
    text = re.sub(r"(?m)^\.include .*$", "", text)
    text, count = re.subn(r"(?m)^(xcore .*) integrators$", r"\1 integrators_probe", text)
    if count != 1:
        raise ProbeError("spice/orrery_tune.spice does not hold one integrators instance")
    nets = SPLITS["bias"]
    if nets:
        pattern = re.compile(r"(?m)^(xbias .*) bias$")
        if not pattern.search(text):
            raise ProbeError("spice/orrery_tune.spice does not hold the bias instance")
        ports = " ".join(f"b{k} b{k}_load" for k in range(len(nets)))
        sources = "\n".join(f"vb{k} b{k} b{k}_load dc 0 ac {{bv{k}}}\nib{k} 0 b{k}_load dc 0 ac {{bi{k}}}"
                            for k in range(len(nets)))
        text = pattern.sub(lambda match: f"{match[1]} {ports} bias_probe\n{sources}", text)
    return text


def loops():
    """(name, kind, voltage parameter, current parameter, driving side, load side, break source)."""
    found = []
    for index in (1, 2):
        core = "xdut.xcore"
        found.append((f"ota{index}_dm", "dm", f"dmv{index}", f"dmi{index}",
                      f"v({core}.o{index}p) - v({core}.o{index}n)",
                      "v(xdut.y1p) - v(xdut.y1n)" if index == 1 else "v(outp) - v(outn)",
                      f"i(v.{core}.vdm{index}p) - i(v.{core}.vdm{index}n)"))
        found.append((f"ota{index}_cm", "cm", f"cmv{index}", f"cmi{index}",
                      f"v({core}.cmfb{index})", f"v({core}.cmfb{index}_load)", f"i(v.{core}.vcm{index})"))
    for k, net in enumerate(SPLITS["bias"]):
        found.append((f"bias_{net}", "bias", f"bv{k}", f"bi{k}", f"v(xdut.b{k})", f"v(xdut.b{k}_load)",
                      f"i(v.xdut.vb{k})"))
    return found


def write(netlist, folder):
    cells = pathlib.Path(netlist).read_text()
    parameters = " ".join(f"{loop[2]}=0 {loop[3]}=0" for loop in loops())
    parts = [f"* loop breaks, written by benches/probes.py", f".param {parameters}"]
    parts += [split(cells, cell, nets) for cell, nets in SPLITS.items() if nets]
    parts += [integrators(), (ROOT / "spice" / "cm_sense.spice").read_text(), top()]
    path = pathlib.Path(folder) / "probes.spice"
    path.write_text("\n\n".join(parts) + "\n")
    return path


def saved():
    """The nodes and branches that the loop gains read, so the AC runs keep nothing else."""
    names = set()
    for loop in loops():
        for expression in loop[4:]:
            names.update(re.findall(r"v\(([^)]+)\)", expression.replace("i(v.", "#(")))
            names.update(f"{branch}#branch" for branch in re.findall(r"i\((v\.[^)]+)\)", expression))
    return "save " + " ".join(sorted(names))


def control():
    lines = [saved(), "set pm_dm = 999", "set pm_cm = 999", "set pm_bias = 999"]
    for code in CODES:
        lines += [f"alterparam code = {code}"]
        for name, kind, voltage, current, driving, load, branch in loops():
            total = 2 if kind == "dm" else 1
            lines += [
                f"* {name} at code {code}",
                f"alterparam {voltage} = 1", "reset", SWEEP,
                f"let tv = -({driving}) / ({load})",
                "set vplot = $curplot",
                f"alterparam {voltage} = 0", f"alterparam {current} = 1", "reset", SWEEP,
                f"let drive = {branch}",
                f"let ti = -drive / (drive + {total})",
                f"alterparam {current} = 0",
                "let tv = {$vplot}.tv",
                "let t = (tv * ti - 1) / (tv + ti + 2)",
                "let tdb = db(t)",
                "let tph = 180 / pi * cph(t)",
                "let pm = 180",
                "let fc = 0",
                "if vecmax(tdb) > 0",
                "  meas ac fc when tdb=0 fall=last",
                "  meas ac phase find tph at=fc",
                "  let pm = 180 + phase",
                "  while pm > 180",
                "    let pm = pm - 360",
                "  end",
                "  while pm <= -180",
                "    let pm = pm + 360",
                "  end",
                "end",
                f'echo "loop {name} at code {code}: crossover $&fc Hz, phase margin $&pm deg"',
                f"if pm < $pm_{kind}",
                f'  set pm_{kind} = "$&pm"',
                "end",
            ]
    lines += ['echo "figure pm_dm_deg = $pm_dm"', 'echo "figure pm_cm_deg = $pm_cm"']
    if SPLITS["bias"]:
        lines.append('echo "figure pm_bias_deg = $pm_bias"')
    return lines
