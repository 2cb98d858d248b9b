# MSB branch array

from .bias_mirror import CASCODE_L, UNIT_SINK
from .sheet import Cell, Group, nmos, rppd

BRANCHES = range(1, 9)
LADDER_FEED = 8
UNITS_PER_BRANCH = 32
BRANCH_L = "231.2e-6"
MATCH_W = "2e-6"


def output(branch):
    return "LF" if branch == LADDER_FEED else f"T{branch}"


# stack each cascode above its 32 units
sinks = []
for branch in BRANCHES:
    if branch == LADDER_FEED:
        sinks.append(nmos(f"MC{branch}", w="160u", l=CASCODE_L, ng=16, d="VSS", g="VSS", s="VSS"))
        sinks.append(nmos(f"MU{branch}", count=UNITS_PER_BRANCH, **UNIT_SINK,
                          d="LF", g="VBN", s=f"S{branch}"))
        continue
    sinks.append(nmos(f"MC{branch}", w="160u", l=CASCODE_L, ng=16,
                      d=output(branch), g="VBC", s=f"X{branch}"))
    sinks.append(nmos(f"MU{branch}", count=UNITS_PER_BRANCH, **UNIT_SINK,
                      d=f"X{branch}", g="VBN", s=f"S{branch}"))

# mirror the degeneration row about its centre
order = [None, *BRANCHES, *reversed(BRANCHES), None]
degeneration = []
placed = set()
for slot, branch in enumerate(order):
    if branch is None:
        name = "RD1" if slot == 0 else "RD2"
        degeneration.append(rppd(name, w=MATCH_W, l=BRANCH_L, p="VSS", m="VSS"))
        continue
    half = "B" if branch in placed else "A"
    placed.add(branch)
    degeneration.append(rppd(f"R{branch}{half}", w=MATCH_W, l=BRANCH_L, p=f"S{branch}", m="VSS"))

CELL = Cell(
    name="msb_array",
    title="MSB branch array",
    ports=[
        ("inout", "VSS"),
        ("in", "VBN"),
        ("in", "VBC"),
        *[("out", f"T{branch}") for branch in BRANCHES if branch != LADDER_FEED],
        ("out", "LF"),
    ],
    groups=[
        Group("branch cascodes over unit sinks, 32 a branch", rows=2, devices=sinks, notes=(
            "MC1 to MC8: 160u/1u, deep in weak inversion, so the unit drains drop less than 25 mV "
            "with the output at 0.5 V (slow_hot)",
            "MU1 to MU8: 5u/8u, 40 um2 of gate: gm/Id about 13 and 0.07 % a branch",
        )),
        Group("degeneration row, 30 kOhm each, two a branch", devices=degeneration, notes=(
            "common-centroid order: dummy 1 2 3 4 5 6 7 8 8 7 6 5 4 3 2 1 dummy (8 is the ladder feed)",
            "2 um wide for 0.04 % a branch. At 1 um the pair alone gave 0.086 %.",
        )),
        Group("dummy ring of the 16 x 16 unit grid", devices=[
            nmos("MD", count=68, **UNIT_SINK, d="VSS", g="VSS", s="VSS"),
        ]),
    ],
)
