# Two-stage Miller op-amp

from .bias_mirror import PMOS_UNIT
from .sheet import Cell, Group, cmim, nmos, pmos, rppd

PAIR = dict(w="480u", l="5u", ng=24)
LOAD = dict(w="16u", l="80u", ng=2)

CELL = Cell(
    name="opamp",
    title="Two-stage Miller op-amp",
    ports=[
        ("inout", "VDD"),
        ("inout", "VSS"),
        ("in", "VBP"),
        ("in", "INP"),
        ("in", "INN"),
        ("out", "OUT"),
    ],
    groups=[
        Group("tail and input pair", devices=[
            pmos("MT", count=4, **PMOS_UNIT, s="VDD", g="VBP", d="TAIL",
                 note="four VBP units, 10 uA"),
            pmos("M1", **PAIR, s="TAIL", g="INN", d="D1",
                 note="2400 um2 for 0.13 mV pair offset"),
            pmos("M2", **PAIR, s="TAIL", g="INP", d="OUT1",
                 note="well at VDD lifts TAIL for load headroom"),
        ]),
        Group("load", devices=[
            nmos("ML1", **LOAD, d="D1", g="D1", s="VSS", note="gm 0.15 of the pair, 1280 um2"),
            nmos("ML2", **LOAD, d="OUT1", g="D1", s="VSS"),
        ]),
        Group("second stage and compensation", devices=[
            nmos("MN2", w="3u", l="4u", d="OUT", g="OUT1", s="VSS",
                 note="Vgs at 20 uA equals the load's at 5 uA"),
            pmos("MP2", count=8, **PMOS_UNIT, s="VDD", g="VBP", d="OUT",
                 note="eight VBP units, 20 uA"),
            rppd("RZ", w="1e-6", l="130e-6", p="OUT1", m="CZ",
                 note="nulling resistor, zero near the second pole"),
            cmim("CC", count=2, w="52e-6", l="52e-6", c0="CZ", c1="OUT", note="Miller capacitor"),
        ]),
    ],
)
