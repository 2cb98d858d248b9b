# R-2R ladder

from .sheet import Cell, Group, nmos, rppd
from .steer_leg import SWITCH

UNIT_R = dict(w="2.5e-6", l="77.02e-6")
BITS = range(7)

# ladder nodes from the NODE end, the last one is TOP
NODES = [f"N{k}" for k in range(6)] + ["TOP"]

legs = []
for k in BITS:
    legs.append(rppd(f"RLA{k}", **UNIT_R, p=NODES[k], m=f"M{k}",
                     note="unit 8 kOhm, 193 um2 for 0.13 %" if k == 0 else None))
    legs.append(rppd(f"RLB{k}", **UNIT_R, p=f"M{k}", m=f"L{k}"))

arms = []
for k in range(6):
    arms.append(rppd(f"RS{k}", **UNIT_R, p=NODES[k + 1], m=f"A{k}"))
    arms.append(nmos(f"MDA{k}", count=2, **SWITCH, d=NODES[k], g="VDD", s=f"A{k}",
                     note="half a leg switch, two leg-size devices" if k == 0 else None))

CELL = Cell(
    name="rr_ladder",
    title="R-2R ladder, R = 8 kOhm, with dummy switches",
    ports=[("inout", net) for net in ["VDD", "VSS", "TOP", *[f"L{k}" for k in BITS], "DUMP"]],
    groups=[
        Group("2R legs, L6 from TOP", rows=2, devices=legs),
        Group("series arms, dummy at the NODE end", rows=2, devices=arms),
        Group("2R termination to DUMP", devices=[
            rppd("RT0", **UNIT_R, p="N0", m="TM"),
            rppd("RT1", **UNIT_R, p="TM", m="TD"),
            nmos("MDT", **SWITCH, d="DUMP", g="VDD", s="TD", note="one leg switch, as in every leg"),
        ]),
    ],
)
