# ------------------------------------------------------------------------------
# gen_split_gate.py   one gate column with P and N on different nets
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, diff, gate, pin

cell = Cell("gen_split_gate", ports=["S", "SB", "Y", "VDD", "VSS"])
cell.pmos("P1", "Y", "S", "VDD", w=1.12, l=0.13)
cell.nmos("N1", "Y", "SB", "VSS", w=0.74, l=0.13)

cell.sticks = [
    pin("S", "high"),
    pin("SB", "low"),
    diff("VDD", "VSS"),
    gate("P1", "N1", at={"p": "high", "n": "low"}),
    diff("Y", "Y"),
    pin("Y", "mid"),
]
cell.wire("S", "high")
cell.wire("SB", "low")
cell.wire("Y", "mid")
