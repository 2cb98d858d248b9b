# Bias mirror

from .sheet import Cell, Group, nmos, pmos, rppd

# shared unit devices
UNIT_SINK = dict(w="5u", l="8u")
PMOS_UNIT = dict(w="4u", l="4u")
CASCODE_L = "1u"

REFERENCE_L = "296.0e-6"
SHIFT_L = "85.4e-6"
ISOLATE_L = "194.4e-6"
MATCH_W = "2e-6"

CELL = Cell(
    name="bias_mirror",
    title="Bias mirror",
    ports=[
        ("inout", "VDD"),
        ("inout", "VSS"),
        ("in", "IREF"),
        ("out", "VBN"),
        ("out", "VBC"),
        ("out", "VBP"),
        ("out", "XR"),
    ],
    groups=[
        Group("reference leg, 25 units for 10 uA", rows=3, devices=[
            rppd("RSH", w="1e-6", l=SHIFT_L, p="IREF", m="VBN",
                 note="puts the cascode gate 0.22 V above VBN, so the unit drains sit near 0.43 V"),
            nmos("MCR", w="120u", l=CASCODE_L, ng=12, d="VBN", g="IREF", s="XR",
                 note=("branch cascode density at 10 uA",
                       "gate from IREF, not VDD, so the leg conducts while VDD ramps")),
            nmos("MR", count=25, **UNIT_SINK, d="XR", g="VBN", s="SR"),
            rppd("RR1", w=MATCH_W, l=REFERENCE_L, p="SR", m="VSS",
                 note="32/25 of a branch resistor, so geometry sets 12.8 uA / 10 uA"),
            rppd("RR2", w=MATCH_W, l=REFERENCE_L, p="SR", m="VSS"),
        ]),
        Group("VBP leg, replica of the reference leg", rows=3, devices=[
            pmos("MPD", count=4, **PMOS_UNIT, s="VDD", g="VBP", d="VBP",
                 note="four diode units at 2.5 uA each. 2.5 uA alone would need 6.25 units."),
            nmos("MCP", w="120u", l=CASCODE_L, ng=12, d="VBP", g="IREF", s="XP"),
            nmos("MP", count=25, **UNIT_SINK, d="XP", g="VBN", s="SP"),
            rppd("RP1", w=MATCH_W, l=REFERENCE_L, p="SP", m="VSS"),
            rppd("RP2", w=MATCH_W, l=REFERENCE_L, p="SP", m="VSS"),
        ]),
        Group("VBC", devices=[
            rppd("RBC", w="1e-6", l=ISOLATE_L, p="IREF", m="VBC"),
        ], notes=(
            "VBC is the reference cascode gate, so it comes up with IREF before VDD",
            "and the branch unit drains sit at XR. The resistor carries no DC current",
            "and keeps branch kickback off the IREF pin.",
        )),
    ],
)
