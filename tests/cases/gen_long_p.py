# ------------------------------------------------------------------------------
# gen_long_p.py   long-channel P finger over a short N finger
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, diff, gate, pin

cell = Cell("gen_long_p", ports=["A", "Y", "VDD", "VSS"])
cell.pmos("P1", "Y", "A", "VDD", w=0.6, l=0.28)
cell.nmos("N1", "Y", "A", "VSS", w=0.42, l=0.13)

cell.sticks = [
    pin("A", "mid"),
    diff("VDD", "VSS"),
    gate("P1", "N1", at="mid"),
    diff("Y", "Y"),
    pin("Y", "low"),
]
cell.wire("A", "mid")
cell.wire("Y", "low")
