# ------------------------------------------------------------------------------
# gen_jumper.py   input fingers on both sides of the output wall
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, column, diff, finger, gate, pin

# The second input column is split on one net, and its P contact runs down to
# the N contact's level, where a Metal2 line over the output wall lands.
cell = Cell("gen_jumper", ports=["A", "Y", "VDD", "VSS"])
cell.pmos("P1", "Y", "A", "VDD", w=0.84, l=0.13)
cell.nmos("N1", "Y", "A", "VSS", w=0.52, l=0.13)
cell.pmos("P2", "Y", "A", "VDD", w=0.84, l=0.13)
cell.nmos("N2", "Y", "A", "VSS", w=0.52, l=0.13)

cell.sticks = [
    pin("A", "low"),
    diff("VDD", "VSS"),
    gate("P1", "N1", at="low"),
    diff("Y", "Y"),
    pin("Y", "mid"),
    column(p=finger("P2", at="high", reach="low"), n=finger("N2", at="low"), split=True),
    diff("VDD", "VSS"),
]
cell.wire("A", "low", ["P1", "N1"])
cell.wire("Y", "mid")
cell.metal2("A", "low")
