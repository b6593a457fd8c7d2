# ------------------------------------------------------------------------------
# gen_far_pin.py   pins beyond the far wall, reached only by Metal2
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, diff, gate, pin

# No wire reaches either pin, so each landing stands alone and takes a Via1
# of its net's Metal2 line. The two landings and the via landing on the gate
# contact must each hold M1.d by themselves.
cell = Cell("gen_far_pin", ports=["A", "Y", "VDD", "VSS"])
cell.pmos("P1", "Y", "A", "VDD", w=0.84, l=0.13)
cell.nmos("N1", "Y", "A", "VSS", w=0.52, l=0.13)

cell.sticks = [
    pin("Y", "mid"),
    diff("VDD", "VSS"),
    gate("P1", "N1", at="low"),
    diff("Y", "Y"),
    pin("A", "low"),
]
cell.metal2("Y", "mid")
cell.metal2("A", "low")
