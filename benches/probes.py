"""Loop breaks for the stability testbench.

Each loop is opened in place by Middlebrook's double injection: a 0 V source in
series at the break, with the driving side on its plus node, and a current
source into the load side. Both are off until the control block turns one on.
The breaks go into a copy of the filter's netlist written into the run folder;
the product's files are read, never changed.

Every AC run computes its own operating point, and from the fixture's few
nodesets that takes gmin stepping and about 500 iterations. So a first process
writes the operating point at each code, and the loop runs get it back as
nodesets, from which Newton's method converges in about 14.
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
# No nodesets on the inner nodes of the resistor array and the common-mode
# sense strings, which follow from their ends. Every nodeset costs a scan of the
# matrix in each iteration that holds it, and leaving out these 482 nodes nearly
# halved the operating point's time (tt, code 0).
UNSET = ("xdut.xcells.", "xdut.xsense.")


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
            f"vdm{index}p o{index}p {outp} dc 0 ac 0",
            f"vdm{index}n o{index}n {outn} dc 0 ac 0",
            f"idm{index}p 0 {outp} dc 0 ac 0",
            f"idm{index}n 0 {outn} dc 0 ac 0",
            f"vcm{index} cmfb{index} cmfb{index}_load dc 0 ac 0",
            f"icm{index} 0 cmfb{index}_load dc 0 ac 0",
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
        sources = "\n".join(f"vb{k} b{k} b{k}_load dc 0 ac 0\nib{k} 0 b{k}_load dc 0 ac 0"
                            for k in range(len(nets)))
        text = pattern.sub(lambda match: f"{match[1]} {ports} bias_probe\n{sources}", text)
    return text


def loops():
    """(name, kind, voltage injection, current injection, driving side, load side, break source).

    Each injection is a list of (source, sign), the source by its full instance name.
    """
    found = []
    for index in (1, 2):
        core = "xdut.xcore"
        found.append((f"ota{index}_dm", "dm",
                      [(f"v.{core}.vdm{index}p", 1), (f"v.{core}.vdm{index}n", -1)],
                      [(f"i.{core}.idm{index}p", 1), (f"i.{core}.idm{index}n", -1)],
                      f"v({core}.o{index}p) - v({core}.o{index}n)",
                      "v(xdut.y1p) - v(xdut.y1n)" if index == 1 else "v(outp) - v(outn)",
                      f"i(v.{core}.vdm{index}p) - i(v.{core}.vdm{index}n)"))
        found.append((f"ota{index}_cm", "cm", [(f"v.{core}.vcm{index}", 1)], [(f"i.{core}.icm{index}", 1)],
                      f"v({core}.cmfb{index})", f"v({core}.cmfb{index}_load)", f"i(v.{core}.vcm{index})"))
    for k, net in enumerate(SPLITS["bias"]):
        found.append((f"bias_{net}", "bias", [(f"v.xdut.vb{k}", 1)], [(f"i.xdut.ib{k}", 1)],
                      f"v(xdut.b{k})", f"v(xdut.b{k}_load)", f"i(v.xdut.vb{k})"))
    return found


def write(netlist, folder):
    cells = pathlib.Path(netlist).read_text()
    parts = ["* loop breaks, written by benches/probes.py"]
    parts += [split(cells, cell, nets) for cell, nets in SPLITS.items() if nets]
    parts += [integrators(), (ROOT / "spice" / "cm_sense.spice").read_text(), top()]
    path = pathlib.Path(folder) / "probes.spice"
    path.write_text("\n\n".join(parts) + "\n")
    return path


def operating():
    """Control lines that write the operating point at each code."""
    lines = ["set filetype = ascii"]
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", "op", f"write operating_{code}.raw"]
    return lines


def corner(source, folder):
    """The corner's nodesets with each broken net given to both of its sides."""
    renamed = {f"xdut.xbias.{net}": [f"xdut.b{k}", f"xdut.b{k}_load"] for k, net in enumerate(SPLITS["bias"])}
    for index, (outp, outn) in ((1, ("xdut.y1p", "xdut.y1n")), (2, ("outp", "outn"))):
        renamed[f"xdut.xcore.xota{index}.cmfb"] = [f"xdut.xcore.cmfb{index}", f"xdut.xcore.cmfb{index}_load"]
        renamed[outp] = [outp, f"xdut.xcore.o{index}p"]
        renamed[outn] = [outn, f"xdut.xcore.o{index}n"]
    lines = []
    for line in pathlib.Path(source).read_text().splitlines():
        match = re.match(r"\.nodeset v\(([^)]+)\)(.*)$", line)
        if match and match[1] in renamed:
            lines += [f".nodeset v({node}){match[2]}" for node in renamed[match[1]]]
        else:
            lines.append(line)
    path = pathlib.Path(folder) / "corner_nodesets.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def raw_voltages(path):
    """Node voltages of an ASCII raw file with one point."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:count]]
        start = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[start:start + count]]
    except (OSError, ValueError, StopIteration, IndexError) as error:
        raise ProbeError(f"cannot read the operating point in {path}: {error}") from None
    if len(values) != count:
        raise ProbeError(f"{path} holds {len(values)} values for {count} variables")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name}


def nodesets(folder):
    """Nodesets at every code from the operating points that operating() wrote."""
    points = [raw_voltages(pathlib.Path(folder) / f"operating_{code}.raw") for code in CODES]
    nodes = [node for node in points[0] if not node.startswith(UNSET)]
    lines = []
    for node in nodes:
        if any(node not in point for point in points):
            raise ProbeError(f"node {node} is missing from an operating point")
        value = f"{points[-1][node]:.10g}"
        for code, point in zip(reversed(CODES[:-1]), reversed(points[:-1])):
            value = f"code == {code} ? {point[node]:.10g} : {value}"
        lines.append(f".nodeset v({node})={{{value}}}")
    path = pathlib.Path(folder) / "nodesets.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def saved():
    """The nodes and branches that the loop gains read, so the AC runs keep nothing else."""
    names = set()
    for loop in loops():
        for expression in loop[4:]:
            names.update(re.findall(r"v\(([^)]+)\)", expression.replace("i(v.", "#(")))
            names.update(f"{branch}#branch" for branch in re.findall(r"i\((v\.[^)]+)\)", expression))
    return "save " + " ".join(sorted(names))


def switched(sources, on):
    return [f"alter @{name}[acmag] = {sign if on else 0}" for name, sign in sources]


def control():
    lines = [saved(), "set pm_dm = 999", "set pm_cm = 999", "set pm_bias = 999"]
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset"]
        for name, kind, voltage, current, driving, load, branch in loops():
            total = 2 if kind == "dm" else 1
            lines += [f"* {name} at code {code}", *switched(voltage, True), SWEEP,
                      f"let tv = -({driving}) / ({load})",
                      "set vplot = $curplot",
                      *switched(voltage, False), *switched(current, True), SWEEP,
                      f"let drive = {branch}",
                      f"let ti = -drive / (drive + {total})",
                      *switched(current, False),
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
                      "end"]
    lines += ['echo "figure pm_dm_deg = $pm_dm"', 'echo "figure pm_cm_deg = $pm_cm"']
    if SPLITS["bias"]:
        lines.append('echo "figure pm_bias_deg = $pm_bias"')
    return lines
