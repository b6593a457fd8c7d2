# ------------------------------------------------------------------------------
# gen_two_fingers.py   inverter of two fingers a device
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, diff, gate, pin

cell = Cell("gen_two_fingers", ports=["A", "Y", "VDD", "VSS"])
cell.pmos("P1", "Y", "A", "VDD", w=2.24, l=0.13, ng=2)
cell.nmos("N1", "Y", "A", "VSS", w=1.48, l=0.13, ng=2)

cell.sticks = [
    diff("Y", "Y"),
    gate("P1", "N1", at="high"),
    pin("A", "high"),
    diff("VDD", "VSS"),
    gate("P1", "N1", at="high"),
    diff("Y", "Y"),
    pin("Y", "low"),
]
cell.wire("A", "high")
cell.wire("Y", "low")
