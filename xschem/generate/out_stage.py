# Output stage

from .bias_mirror import PMOS_UNIT, UNIT_SINK
from .sheet import Cell, Group, nmos, pmos, rppd

# 15 kOhm x 32 / 20 under a group of 20 unit sinks
SINK20_R = dict(w="2e-6", l="184.6e-6")
RETURN_R = dict(w="2e-6", l="240e-6")
RETURN_UNIT = dict(w="8u", l="8u")
RETURN_CASCODE = dict(w="16u", l="2u")
FOLLOWER = dict(w="20u", l="1u", ng=2)

CELL = Cell(
    name="out_stage",
    title="Output stage",
    ports=[
        ("inout", "VDD"),
        ("inout", "VSS"),
        ("in", "VBP"),
        ("in", "VBN"),
        ("in", "GATE"),
        ("inout", "NODE"),
        ("inout", "DUMP"),
        ("inout", "IOUT"),
    ],
    groups=[
        Group("regulated cascode", devices=[
            nmos("MRC", w="240u", l="1u", ng=24, d="IOUT", g="GATE", s="NODE",
                 note="weak inversion at 20.8 uA for 0.08 V drop"),
        ]),
        Group("keep-alive sink on NODE", devices=[
            nmos("MKA", count=20, **UNIT_SINK, d="NODE", g="VBN", s="KAS", note="20 units, 8 uA"),
            rppd("RKA", **SINK20_R, p="KAS", m="VSS", note="15 kOhm x 32 / 20"),
        ]),
        Group("replica leg", devices=[
            nmos("MKR", count=20, **UNIT_SINK, d="KRD", g="VBN", s="KRS",
                 note="identical to the keep-alive"),
            rppd("RKR", **SINK20_R, p="KRS", m="VSS"),
            nmos("MKC", w="120u", l="1u", ng=12, d="PD", g="GATE", s="KRD",
                 note="half of MRC, holds KRD near NODE"),
        ]),
        Group("PMOS return into IOUT", devices=[
            rppd("RPD", **RETURN_R, p="VDD", m="SPD", note="degeneration, 0.25 V"),
            pmos("MPD", count=8, **RETURN_UNIT, s="SPD", g="PD", d="CPD", note="8 units of 1 uA"),
            pmos("MCD", **RETURN_CASCODE, s="CPD", g="VCP", d="PD", note="diode cascode"),
            rppd("RPO", **RETURN_R, p="VDD", m="SPO"),
            pmos("MPO", count=8, **RETURN_UNIT, s="SPO", g="PD", d="CPO"),
            pmos("MCO", **RETURN_CASCODE, s="CPO", g="VCP", d="IOUT", note="output cascode"),
        ]),
        Group("cascode bias", devices=[
            pmos("MPB", w="2u", l="20u", s="VDD", g="VCP", d="VCP",
                 note="long diode, Vsg sets the mirror drain"),
            nmos("MBB", count=4, **UNIT_SINK, d="VCP", g="VBN", s="BBS", note="four units, 1.6 uA"),
            rppd("RBB", w="1e-6", l="461.5e-6", p="BBS", m="VSS", note="15 kOhm x 32 / 4"),
        ]),
        Group("DUMP holder", devices=[
            pmos("MRP", **PMOS_UNIT, s="VDD", g="VBP", d="VG", note="one VBP unit, 2.5 uA"),
            nmos("MDR", **FOLLOWER, d="VG", g="VG", s="VR", note="replica of one follower unit"),
            rppd("RREF", w="1e-6", l="1060e-6", p="VR", m="VSS", note="sets DUMP"),
            nmos("MDF", count=6, **FOLLOWER, d="VDD", g="VG", s="DUMP", note="follower"),
            nmos("MBL", count=20, **UNIT_SINK, d="DUMP", g="VBN", s="BLS", note="bleed, 8 uA"),
            rppd("RBL", **SINK20_R, p="BLS", m="VSS"),
        ]),
    ],
)
