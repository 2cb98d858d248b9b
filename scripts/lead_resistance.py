"""Lead and tail-bar resistance of a resistor row."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
import numpy as np

LEAD_SPREAD_LIMIT = 2.0
TAIL_DROP_LIMIT = 0.05e-3
GROUND_LABEL = "VSS"

# Drawing layers of the kit's layer table (libs.tech/klayout/tech/sg13g2.map); labels are datatype 25
CONDUCTOR_LAYERS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
}
VIA_LAYERS = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
LABEL_DATATYPE = 25
POLYRES = (128, 0)

# A contact head lies within this distance of its body's end
HEAD_REACH = 0.5


class InputError(Exception):
    pass


@dataclass
class Via:
    bottom: str
    top: str
    area_resistance: float


@dataclass
class Resistor:
    body: db.Box
    centre: tuple
    ends: list
    nodes: list = field(default_factory=list)
    upper: list = field(default_factory=list)
    head: int = -1
    tail: int = -1
    bar: int = None
    spine: str = ""

    def where(self):
        return f"({self.centre[0]:.3f}, {self.centre[1]:.3f}) um"


def read_kit(path):
    """Read sheet and via resistances from the kit's typical ITF file.

    The kit's libs.tech/parasitics/itf/sg13g2_typ.itf gives RPSQ (ohm a square) on each CONDUCTOR line,
    and RPV (ohm a cut) with AREA (um2 a cut) on each VIA line.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read it ({error})") from error

    sheets, vias = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] not in ("CONDUCTOR", "VIA"):
            continue
        fields = dict(re.findall(r"(\w+)=([^\s}]+)", line))
        try:
            if words[0] == "CONDUCTOR" and words[1] in CONDUCTOR_LAYERS:
                sheets[words[1]] = float(fields["RPSQ"])
            elif words[0] == "VIA" and words[1] in VIA_LAYERS:
                vias[words[1]] = Via(fields["FROM"], fields["TO"], float(fields["AREA"]) * float(fields["RPV"]))
        except (KeyError, ValueError) as error:
            raise InputError(f"{path}: cannot read {line.strip()!r}") from error

    missing = sorted(set(CONDUCTOR_LAYERS) - set(sheets)) + sorted(set(VIA_LAYERS) - set(vias))
    if missing:
        raise InputError(f"{path}: no entry for {', '.join(missing)}")
    for name, via in vias.items():
        if via.bottom not in sheets or via.top not in sheets:
            raise InputError(f"{path}: {name} joins {via.bottom} and {via.top}, which are not both conductors")
    if min(sheets.values()) <= 0 or min(via.area_resistance for via in vias.values()) <= 0:
        raise InputError(f"{path}: a resistance is not positive")
    return sheets, vias


def read_layout(path):
    """Flatten the top cell's conductors, vias, labels and resistor bodies."""
    if not Path(path).is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read it as a layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def region(number, datatype=0):
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    regions = {name: region(number) for name, number in {**CONDUCTOR_LAYERS, **VIA_LAYERS}.items()}
    bodies = [polygon.bbox() for polygon in region(*POLYRES).each()]

    labels = []
    for name, number in CONDUCTOR_LAYERS.items():
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans.disp
                labels.append((shape.text.string, name, db.Point(point.x, point.y)))
            shapes.next()
    return layout.dbu, regions, bodies, labels


def find_resistors(bodies, metal1, dbu):
    """Pair every resistor body with the first-metal contact head at each of its ends."""
    reach = round(HEAD_REACH / dbu)
    resistors = []
    for body in bodies:
        centre = (body.center().x * dbu, body.center().y * dbu)
        if body.width() >= body.height():
            boxes = [db.Box(body.left - reach, body.bottom, body.left, body.top),
                     db.Box(body.right, body.bottom, body.right + reach, body.top)]
        else:
            boxes = [db.Box(body.left, body.bottom - reach, body.right, body.bottom),
                     db.Box(body.left, body.top, body.right, body.top + reach)]
        ends = []
        for box in boxes:
            heads = list((metal1 & db.Region(box)).merged().each())
            if len(heads) != 1:
                raise InputError(f"resistor at ({centre[0]:.3f}, {centre[1]:.3f}) um has {len(heads)} contact "
                                 "heads at one end, expected one")
            ends.append(db.Polygon(heads[0].bbox()))
        resistors.append(Resistor(body, centre, ends))
    if not resistors:
        raise InputError("no resistor body (PolyRes) in the layout")
    return resistors


class Network:
    """Nodal view of an extracted resistor network, with its ports named."""

    def __init__(self, network, end_layer, end_count, placed):
        self.index = {}
        self.end_nodes = [None] * end_count
        self.label_nodes = {}
        for node in network.each_node():
            number = self.index.setdefault(node.object_id(), len(self.index))
            if node.type() == pex.RNodeType.PolygonPort and node.layer() == end_layer:
                self.end_nodes[node.port_index()] = number
            elif node.type() == pex.RNodeType.VertexPort:
                text, _ = placed[node.layer()][node.port_index()]
                self.label_nodes.setdefault(text, []).append(number)
        if any(node is None for node in self.end_nodes):
            raise InputError("a resistor end did not become a node of the extracted network")
        self.elements = []
        for element in network.each_element():
            resistance = element.resistance()
            if not resistance > 0:
                raise InputError(f"the extracted network holds a resistance of {resistance} ohm")
            self.elements.append((self.index[element.a().object_id()], self.index[element.b().object_id()],
                                  resistance))

        # Group the nodes into nets
        self.parent = list(range(len(self.index)))
        for a, b, _ in self.elements:
            self.parent[self.root(a)] = self.root(b)

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def same_net(self, a, b):
        return self.root(a) == self.root(b)

    def labels_on(self, node):
        return sorted({text for text, nodes in self.label_nodes.items()
                       if isinstance(text, str) and any(self.same_net(node, other) for other in nodes)})

    def solve(self, ground, injected):
        """Node voltages of the ground's net with currents (node: amperes) injected into it."""
        net = [node for node in range(len(self.parent)) if self.same_net(node, ground)]
        position = {node: row for row, node in enumerate(net)}
        matrix = np.zeros((len(net), len(net)))
        for a, b, resistance in self.elements:
            if a in position and a != b:
                i, j = position[a], position[b]
                matrix[i, i] += 1 / resistance
                matrix[j, j] += 1 / resistance
                matrix[i, j] -= 1 / resistance
                matrix[j, i] -= 1 / resistance
        currents = np.zeros(len(net))
        for node, current in injected.items():
            if node not in position:
                raise InputError("a current is injected outside the ground's net")
            currents[position[node]] += current
        keep = [row for row in range(len(net)) if row != position[ground]]
        voltages = np.zeros(len(net))
        try:
            voltages[keep] = np.linalg.solve(matrix[np.ix_(keep, keep)], currents[keep])
        except np.linalg.LinAlgError as error:
            raise InputError(f"the extracted network cannot be solved ({error})") from error
        return {node: voltages[position[node]] for node in net}


def extract(dbu, regions, sheets, vias, resistors, labels):
    """Extract one network over every conductor, with each resistor end and each label as a port."""
    ids = {name: index for index, name in enumerate(list(CONDUCTOR_LAYERS) + list(VIA_LAYERS))}
    tech = pex.RExtractorTech()
    for name, sheet in sheets.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = ids[name]
        conductor.resistance = sheet
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
    for name, via in vias.items():
        cut = pex.RExtractorTechVia()
        cut.cut_layer = ids[name]
        cut.bottom_conductor = ids[via.bottom]
        cut.top_conductor = ids[via.top]
        cut.resistance = via.area_resistance
        tech.add_via(cut)
    geometry = {ids[name]: region for name, region in regions.items() if not region.is_empty()}
    ends = [end for resistor in resistors for end in resistor.ends]

    # Keep the labels that sit on their own layer's metal, and mark each end on the second metal above it
    placed = {}
    for text, layer, point in labels:
        if not regions[layer].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
            placed.setdefault(ids[layer], []).append((text, point))
    for number, end in enumerate(ends):
        centre = end.bbox().center()
        if not regions["Metal2"].interacting(db.Region(db.Box(centre, centre).enlarged(1, 1))).is_empty():
            placed.setdefault(ids["Metal2"], []).append((number, centre))
    vertex_ports = {layer: [point for _, point in entries] for layer, entries in placed.items()}

    network = Network(pex.RNetExtractor(dbu).extract(tech, geometry, vertex_ports, {ids["Metal1"]: ends}),
                      ids["Metal1"], len(ends), placed)
    for number, resistor in enumerate(resistors):
        resistor.nodes = network.end_nodes[2 * number:2 * number + 2]
        resistor.upper = [network.label_nodes.get(index, [None])[0] for index in (2 * number, 2 * number + 1)]
    return network


def classify(resistors, network):
    """Find each resistor's tail on the ground net and the spine label on its head's net."""
    grounds = network.label_nodes.get(GROUND_LABEL)
    if not grounds:
        raise InputError(f"no {GROUND_LABEL} label on a conductor")
    working = []
    for resistor in resistors:
        on_ground = [network.same_net(node, grounds[0]) for node in resistor.nodes]
        if all(on_ground):
            print(f"dummy at {resistor.where()}: both ends on {GROUND_LABEL}")
            continue
        if not any(on_ground):
            raise InputError(f"resistor at {resistor.where()} has no end on the {GROUND_LABEL} net")
        resistor.tail = resistor.nodes[on_ground.index(True)]
        resistor.head = resistor.nodes[on_ground.index(False)]
        resistor.bar = resistor.upper[on_ground.index(True)]
        spines = [text for text in network.labels_on(resistor.head) if text != GROUND_LABEL]
        if len(spines) != 1:
            raise InputError(f"resistor at {resistor.where()}: its head's net carries the labels {spines}, "
                             "expected exactly one")
        resistor.spine = spines[0]
        working.append(resistor)
    if not working:
        raise InputError(f"every resistor has both ends on the {GROUND_LABEL} net")
    return working


def measure(working, network, branch_current):
    """Print every lead and the tail bar, and judge them."""
    leads = []
    for resistor in working:
        spine = next(node for node in network.label_nodes[resistor.spine] if network.same_net(node, resistor.head))
        lead = network.solve(spine, {resistor.head: 1.0})[resistor.head]
        leads.append(lead)
        print(f"lead to {resistor.spine} from the resistor at {resistor.where()}: {lead:.3f} ohm")
    spread = max(leads) - min(leads)
    lead_pass = spread <= LEAD_SPREAD_LIMIT
    print(f"{'pass' if lead_pass else 'fail'} leads: {min(leads):.3f} to {max(leads):.3f} ohm, "
          f"spread {spread:.3f} ohm (at most {LEAD_SPREAD_LIMIT} ohm)")

    # Share each branch current among the resistors on its spine
    sharing = {}
    for resistor in working:
        sharing[resistor.spine] = sharing.get(resistor.spine, 0) + 1
    tails = {resistor.tail: branch_current / sharing[resistor.spine] for resistor in working}
    voltages = network.solve(network.label_nodes[GROUND_LABEL][0], tails)
    tail_voltages = [voltages[node] for node in tails]
    drop = max(tail_voltages) - min(tail_voltages)

    # Measure the bar between the outermost tails, on the second metal above their contact heads where there is one
    ordered = sorted(working, key=lambda resistor: (resistor.centre[1], resistor.centre[0]))
    ends = [ordered[0].bar, ordered[-1].bar]
    where = "on second metal"
    if None in ends:
        ends = [ordered[0].tail, ordered[-1].tail]
        where = "at the contact heads"
    end_to_end = network.solve(ends[0], {ends[1]: 1.0})[ends[1]] if ends[0] != ends[1] else 0.0
    print(f"bar: {end_to_end:.3f} ohm end to end {where}, tails {min(tail_voltages) * 1e3:.4f} mV "
          f"to {max(tail_voltages) * 1e3:.4f} mV above {GROUND_LABEL} with {sum(tails.values()) * 1e6:.1f} uA")
    drop_pass = drop <= TAIL_DROP_LIMIT
    print(f"{'pass' if drop_pass else 'fail'} tails: {drop * 1e3:.4f} mV between tails "
          f"(at most {TAIL_DROP_LIMIT * 1e3:g} mV)")
    return lead_pass and drop_pass


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--itf", help="the kit's typical ITF file (default: under $PDK_ROOT)")
    parser.add_argument("--branch-current", type=float, default=12.8,
                        help="current of one branch in uA, shared by the resistors on its spine")
    arguments = parser.parse_args()

    itf = arguments.itf
    if itf is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("lead_resistance: fail, PDK_ROOT is not set and no --itf is given")
        itf = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")

    try:
        sheets, vias = read_kit(itf)
        print(f"sheet and via resistances from {itf}")
        dbu, regions, bodies, labels = read_layout(arguments.gds)
        resistors = find_resistors(bodies, regions["Metal1"], dbu)
        print(f"{len(resistors)} resistor(s) in {arguments.gds}, extracting")
        network = extract(dbu, regions, sheets, vias, resistors, labels)
        working = classify(resistors, network)
        verdict = measure(working, network, arguments.branch_current * 1e-6)
    except InputError as error:
        sys.exit(f"lead_resistance: fail, {error}")
    print(f"lead_resistance: {'pass' if verdict else 'fail'}")
    sys.exit(0 if verdict else 1)


if __name__ == "__main__":
    main()
