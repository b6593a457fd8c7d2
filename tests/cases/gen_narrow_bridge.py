# ------------------------------------------------------------------------------
# gen_narrow_bridge.py   bridges over narrow devices, rows moved to the gap
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, diff, gate, pin

# The stacks of gen_bridge at 0.42 um. Hung from its band edge, the output
# column under each bridge would hold no contact, so each row sits nearer the gap.
cell = Cell("gen_narrow_bridge", ports=["A", "Y", "VDD", "VSS"])
cell.pmos("P1", "pmid", "A", "VDD", w=0.42, l=0.13)
cell.pmos("P2", "Y", "A", "pmid", w=0.42, l=0.13)
cell.pmos("P3", "Y", "A", "pmid", w=0.42, l=0.13)
cell.pmos("P4", "pmid", "A", "VDD", w=0.42, l=0.13)
cell.nmos("N1", "nmid", "A", "VSS", w=0.42, l=0.13)
cell.nmos("N2", "Y", "A", "nmid", w=0.42, l=0.13)
cell.nmos("N3", "Y", "A", "nmid", w=0.42, l=0.13)
cell.nmos("N4", "nmid", "A", "VSS", w=0.42, l=0.13)

cell.sticks = [
    diff("VDD", "VSS"),
    gate("P1", "N1", at="low"),
    pin("A", "low"),
    diff("pmid", "nmid"),
    gate("P2", "N2"),
    diff("Y", "Y"),
    pin("Y", "high"),
    gate("P3", "N3"),
    diff("pmid", "nmid"),
    gate("P4", "N4"),
    diff("VDD", "VSS"),
]
cell.wire("pmid", "p_edge")
cell.wire("nmid", "n_edge")
cell.wire("A", "low")
cell.wire("Y", "high")
cell.poly("A", "low", ["P1", "P2", "P3", "P4", "N1", "N2", "N3", "N4"])
