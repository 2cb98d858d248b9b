# Thermometer branch steering

from .sheet import Cell, Group, nmos, pmos

LOGIC_N = dict(w="1u", l="0.45u")
LOGIC_P = dict(w="2u", l="0.45u")
SHIFTER_N = dict(w="2u", l="0.45u")
SHIFTER_P = dict(w="0.5u", l="2u")
NOR_N = dict(w="2u", l="0.45u")
NOR_P = dict(w="1u", l="0.45u")
SWITCH = dict(w="4u", l="0.45u")

PORTS = [
    ("inout", "VDD"),
    ("inout", "VDDD"),
    ("inout", "VSS"),
    ("in", "IN"),
    ("inout", "COM"),
    ("inout", "OUT"),
    ("inout", "DUMP"),
]

# switch gate, level-shifter input, other switch gate
GATES = (("GON", "QB", "GDUMP"), ("GDUMP", "Q", "GON"))

FRONT_END = [
    Group("input inverter at VDDD", rows=2, devices=[
        pmos("MPI", **LOGIC_P, s="VDDD", g="IN", d="INB", b="VDDD",
             note="twice the NMOS, hv PMOS is weak at 1.08 V"),
        nmos("MNI", **LOGIC_N, d="INB", g="IN", s="VSS"),
    ]),
    Group("level shifter, VDDD to VDD", rows=2, devices=[
        pmos("MPL1", **SHIFTER_P, s="VDD", g="Q", d="QB",
             note="long and narrow, so a 1.08 V pull-down wins at ss -40 C"),
        pmos("MPL2", **SHIFTER_P, s="VDD", g="QB", d="Q"),
        nmos("MNL1", **SHIFTER_N, d="QB", g="IN", s="VSS", note="pulls QB down within 2 ns at slow"),
        nmos("MNL2", **SHIFTER_N, d="Q", g="INB", s="VSS"),
    ]),
]


def nor_gate(gate, a, b, first):
    stack = f"S{gate}"
    return [
        pmos(f"MPA{gate}", **NOR_P, s="VDD", g=a, d=stack,
             note="weak pull-up, so the NOR trips low and rises late" if first else None),
        pmos(f"MPB{gate}", **NOR_P, s=stack, g=b, d=gate),
        nmos(f"MNA{gate}", **NOR_N, d=gate, g=a, s="VSS",
             note="strong pull-down, the switch opens first" if first else None),
        nmos(f"MNB{gate}", **NOR_N, d=gate, g=b, s="VSS"),
    ]


CELL = Cell(
    name="steer_branch",
    title="Thermometer branch steering, break before make",
    ports=PORTS,
    groups=[
        *FRONT_END,
        Group("NOR pair, a gate rises only after the other gate is low", rows=2, devices=[
            device
            for index, (gate, a, b) in enumerate(GATES)
            for device in nor_gate(gate, a, b, index == 0)
        ]),
        Group("steering pair", devices=[
            nmos("MSON", **SWITCH, d="OUT", g="GON", s="COM",
                 note="10 mV at OUT 0.8 V, saturated cascode at VDD-0.8 V"),
            nmos("MSDUMP", **SWITCH, d="DUMP", g="GDUMP", s="COM"),
        ]),
    ],
)
