# Ladder leg steering

from .sheet import Cell, Group, nmos, pmos
from .steer_branch import FRONT_END, GATES, LOGIC_N, LOGIC_P, PORTS

DRIVER_N = dict(w="2u", l="0.45u")
DRIVER_P = dict(w="4u", l="0.45u")
SWITCH = dict(w="40u", l="0.45u", ng=8)


def nand_gate(gate, a, b, first):
    nand = f"N{gate}"
    stack = f"S{gate}"
    buffer = f"B{gate}"
    return [
        pmos(f"MPA{gate}", **LOGIC_P, s="VDD", g=a, d=nand),
        pmos(f"MPB{gate}", **LOGIC_P, s="VDD", g=b, d=nand),
        nmos(f"MNA{gate}", **LOGIC_N, d=nand, g=a, s=stack,
             note="minimum logic sizes" if first else None),
        nmos(f"MNB{gate}", **LOGIC_N, d=stack, g=b, s="VSS"),
        pmos(f"MPC{gate}", **LOGIC_P, s="VDD", g=nand, d=buffer),
        nmos(f"MNC{gate}", **LOGIC_N, d=buffer, g=nand, s="VSS"),
        pmos(f"MPD{gate}", **DRIVER_P, s="VDD", g=buffer, d=gate,
             note="drives the 40 um switch gate in 1 ns" if first else None),
        nmos(f"MND{gate}", **DRIVER_N, d=gate, g=buffer, s="VSS"),
    ]


CELL = Cell(
    name="steer_leg",
    title="Ladder leg steering, make before break",
    ports=PORTS,
    groups=[
        *FRONT_END,
        Group("NAND pair, a gate falls only after the other gate is high", rows=2, devices=[
            device
            for index, (gate, a, b) in enumerate(GATES)
            for device in nand_gate(gate, a, b, index == 0)
        ]),
        Group("steering pair", devices=[
            nmos("MSON", **SWITCH, d="OUT", g="GON", s="COM",
                 note="leg size, Rsw 75 Ohm at slow_hot against 160 Ohm"),
            nmos("MSDUMP", **SWITCH, d="DUMP", g="GDUMP", s="COM"),
        ]),
    ],
)
