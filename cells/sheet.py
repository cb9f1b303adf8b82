"""Drawing helpers for the schematics that cells/rarray.py and cells/tune_dac.py type out."""
import textwrap

HEAD = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# pin offsets of the kit's symbols, unrotated and unflipped
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "rhigh": {"P": (0, -30), "M": (0, 30)},
}
SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
}


def place(kind, x, y, rotation=0, flip=False):
    pins = {}
    for pin, (dx, dy) in PINS[kind].items():
        if flip:
            dx = -dx
        for _ in range(rotation):
            dx, dy = -dy, dx
        pins[pin] = (x + dx, y + dy)
    return pins


class Sheet:
    def __init__(self, title, x, y):
        self.lines = []
        self.ports = {}
        self.labels = 0
        self.text(title, x, y, 0.4)

    def text(self, words, x, y, size=0.2, width=0):
        if width:
            words = "\n".join(textwrap.wrap(words, width))
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if (x1, y1) != (x2, y2):
                self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def label(self, point, net, right=False):
        self.labels += 1
        x, y = point
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{self.labels} lab={net}}}")

    def name_wire(self, point, net):
        self.labels += 1
        x, y = point
        self.lines.append(f"C {{lab_wire.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, point, net, number, left=True):
        x, y = point
        self.ports[number] = f"C {{iopin.sym}} {x} {y} 0 {int(left)} {{name=p{number} lab={net}}}"

    def mos(self, kind, name, x, y, size, flip=False):
        w, l, ng = size
        self.lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 {int(flip)} {{name={name} w={w} l={l} ng={ng} m=1 "
                          f"model=sg13_hv_{kind} spiceprefix=X}}")
        return place(kind, x, y, flip=flip)

    def rhigh(self, name, x, y, size, body, upward=False):
        w, l = size
        rotation = 2 if upward else 0
        self.lines.append(f"C {{{SYMBOLS['rhigh']}}} {x} {y} {rotation} 0 {{name={name} w={w} l={l} b=0 m=1 "
                          f"model=rhigh spiceprefix=X body={body}}}")
        return place("rhigh", x, y, rotation)

    def write(self, path):
        # xschem orders the subcircuit's ports as the pins stand in the file
        pins = [self.ports[number] for number in sorted(self.ports)]
        path.write_text("\n".join(HEAD + pins + self.lines) + "\n")
