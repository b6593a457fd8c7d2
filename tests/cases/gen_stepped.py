# ------------------------------------------------------------------------------
# gen_stepped.py   one island with devices of unequal width
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, diff, gate, pin

cell = Cell("gen_stepped", ports=["A", "B", "Y", "Z", "VDD", "VSS"])
cell.pmos("P1", "Y", "A", "VDD", w=1.12, l=0.13)
cell.pmos("P2", "Z", "B", "VDD", w=0.55, l=0.13)
cell.nmos("N1", "Y", "A", "VSS", w=0.74, l=0.13)
cell.nmos("N2", "Z", "B", "VSS", w=0.42, l=0.13)

# A lands at low and B at high, levels more than M1.b apart, so no Metal1
# holds P2 off the VDD column and its end cap sits at the step.
cell.sticks = [
    diff("Y", "Y"),
    pin("Y", "high"),
    gate("P1", "N1", at="low"),
    pin("A", "low"),
    diff("VDD", "VSS"),
    gate("P2", "N2", at="high"),
    pin("B", "high"),
    diff("Z", "Z"),
    pin("Z", "low"),
]
cell.wire("Y", "high")
cell.wire("A", "low")
cell.wire("B", "high")
cell.wire("Z", "low")
