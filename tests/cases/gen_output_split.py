# ------------------------------------------------------------------------------
# gen_output_split.py   NAND2 whose P and N outputs sit in different columns
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, diff, gate, pin

cell = Cell("gen_output_split", ports=["A", "B", "Y", "VDD", "VSS"])
cell.pmos("P1", "Y", "A", "VDD", w=1.12, l=0.13)
cell.pmos("P2", "Y", "B", "VDD", w=1.12, l=0.13)
cell.nmos("N1", "mid", "A", "VSS", w=0.74, l=0.13)
cell.nmos("N2", "Y", "B", "mid", w=0.74, l=0.13)

cell.sticks = [
    pin("A", "high"),
    diff("VDD", "VSS"),
    gate("P1", "N1", at="high"),
    diff("Y", "."),
    pin("B", "high"),
    gate("P2", "N2", at="high"),
    diff("VDD", "Y"),
    pin("Y", "low"),
]
cell.wire("A", "high")
cell.wire("B", "high")
cell.wire("Y", "low")
