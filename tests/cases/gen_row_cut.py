# ------------------------------------------------------------------------------
# gen_row_cut.py   N row breaks under a P island that runs on
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, column, contact, cut, diff, finger, gate, pin

# P2 continues the P island from the Y column, while the N row breaks there
# and starts a new island under P2's finger, staggered one column from P.
cell = Cell("gen_row_cut", ports=["A", "B", "Y", "Z", "VDD", "VSS"])
cell.pmos("P1", "Y", "A", "VDD", w=1.12, l=0.13)
cell.pmos("P2", "Z", "B", "Y", w=1.12, l=0.13)
cell.nmos("N1", "Y", "A", "VSS", w=0.74, l=0.13)
cell.nmos("N2", "Z", "B", "VSS", w=0.74, l=0.13)

cell.sticks = [
    pin("A", "high"),
    diff("VDD", "VSS"),
    gate("P1", "N1", at="high"),
    diff("Y", "Y"),
    pin("Y", "low"),
    pin("B", "high"),
    cut("n"),
    column(p=finger("P2", at="high"), n=contact("Z")),
    column(p=contact("Z"), n=finger("N2")),
    diff(None, "VSS"),
    pin("Z", "low"),
]
cell.wire("A", "high")
cell.wire("Y", "low")
cell.wire("B", "high")
cell.wire("Z", "low")
cell.poly("B", "high", ["P2", "N2"])
