# Leaf-cell sheet writer

from dataclasses import dataclass, field
from pathlib import Path

HEADER = (
    "v {xschem version=3.4.7 file_version=1.2}",
    "G {}",
    "K {}",
    "V {}",
    "S {}",
    "E {}",
)

# symbol and pin offsets at rotation 0, no flip
SYMBOLS = {
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}),
    "rppd": ("sg13g2_pr/rppd.sym", {"p": (0, -30), "m": (0, 30)}),
    "cmim": ("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "capa": ("devices/capa.sym", {"p": (0, -30), "m": (0, 30)}),
}

PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# grid
PORT_X = -400
PORT_PITCH = 40
COLUMN_PITCH = 350
ROW_PITCH = 160
NOTE_PITCH = 30
GROUP_GAP = 160


@dataclass
class Device:
    kind: str
    name: str
    attributes: str
    nets: dict
    note: str | tuple | None = None


@dataclass
class Group:
    heading: str
    devices: list
    rows: int = 1
    notes: tuple = ()


@dataclass
class Cell:
    name: str
    title: str
    ports: list
    groups: list = field(default_factory=list)


def bus(name, count):
    return name if count == 1 else f"{name}[{count - 1}:0]"


def nmos(name, w, l, d, g, s, b="VSS", ng=1, count=1, note=None):
    name = bus(name, count)
    attributes = f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_hv_nmos spiceprefix=X"
    return Device("nmos", name, attributes, {"d": d, "g": g, "s": s, "b": b}, note)


def pmos(name, w, l, s, g, d, b="VDD", ng=1, count=1, note=None):
    name = bus(name, count)
    attributes = f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_hv_pmos spiceprefix=X"
    return Device("pmos", name, attributes, {"s": s, "g": g, "d": d, "b": b}, note)


def rppd(name, w, l, p, m, count=1, note=None):
    name = bus(name, count)
    attributes = f"name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1"
    return Device("rppd", name, attributes, {"p": p, "m": m}, note)


def cmim(name, w, l, c0, c1, count=1, note=None):
    name = bus(name, count)
    attributes = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
    return Device("cmim", name, attributes, {"c0": c0, "c1": c1}, note)


def capa(name, value, p, m, note=None):
    return Device("capa", name, f"name={name} m=1 value={value}", {"p": p, "m": m}, note)


class Sheet:
    def __init__(self):
        self.lines = list(HEADER)
        self.labels = 0

    def text(self, x, y, words, size=0.2):
        # xschem ends a text object at the first closing brace
        if "{" in words or "}" in words:
            raise ValueError(f"brace in sheet text: {words}")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, symbol, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=p{self.labels} lab={net}}}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=p{self.labels} lab={net}}}")

    def place(self, device, x, y):
        symbol, offsets = SYMBOLS[device.kind]
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{device.attributes}}}")
        for pin, (dx, dy) in offsets.items():
            self.label(x + dx, y + dy, device.nets[pin], 0 if dx < 0 else 1)

    def render(self):
        return "\n".join(self.lines) + "\n"


def render(cell):
    sheet = Sheet()

    # write the banner and title
    sheet.text(PORT_X, -260, f"Written by python3 -m xschem.generate (make schematics) from "
                             f"xschem/generate/{cell.name}.py. Edit that file, not this sheet.")
    sheet.text(PORT_X, -220, cell.title, 0.5)

    # place the ports in subcircuit order
    for index, (direction, net) in enumerate(cell.ports):
        sheet.pin(PORT_SYMBOLS[direction], PORT_X, index * PORT_PITCH, net)

    # place the groups top to bottom, devices column by column
    top = 0
    for group in cell.groups:
        sheet.text(0, top - 80, group.heading, 0.3)
        notes = []
        for index, device in enumerate(group.devices):
            column, row = divmod(index, group.rows)
            x = column * COLUMN_PITCH
            sheet.place(device, x, top + row * ROW_PITCH)
            lines = (device.note,) if isinstance(device.note, str) else device.note or ()
            notes += [(x, f"{device.name}: {words}") for words in lines]
        notes += [(0, words) for words in group.notes]

        bottom = top + (min(group.rows, len(group.devices)) - 1) * ROW_PITCH + 60
        for line, (x, words) in enumerate(notes):
            sheet.text(x, bottom + line * NOTE_PITCH, words)
        top = bottom + len(notes) * NOTE_PITCH + GROUP_GAP

    return sheet.render()


def write(cell, folder):
    path = Path(folder) / f"{cell.name}.sch"
    path.write_text(render(cell))
    return path
