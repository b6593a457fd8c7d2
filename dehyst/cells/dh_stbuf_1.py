# ------------------------------------------------------------------------------
# dh_stbuf_1.py   Schmitt buffer, drive 1
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, column, contact, cut, diff, finger, gate, pin

cell = Cell("dh_stbuf_1", ports=["A", "X", "VDD", "VSS"])
cell.functions = {"X": "A"}

# ==============================================================================
# Devices
# ==============================================================================

# feedback Schmitt stage, A to n1
cell.pmos("P1", "pmid", "A", "VDD", w=1.12, l=0.13)
cell.pmos("P2", "n1", "A", "pmid", w=1.12, l=0.13)
cell.pmos("P3", "VSS", "n1", "pmid", w=0.55, l=0.13)
cell.nmos("N1", "nmid", "A", "VSS", w=0.74, l=0.13)
cell.nmos("N2", "n1", "A", "nmid", w=0.74, l=0.13)
cell.nmos("N3", "VDD", "n1", "nmid", w=0.42, l=0.13)

# output inverter
cell.pmos("P4", "X", "n1", "VDD", w=1.12, l=0.13)
cell.nmos("N4", "X", "n1", "VSS", w=0.74, l=0.13)

# ==============================================================================
# Stick order
# ==============================================================================

# The output inverter shares the rail column with P1 and N1. P3 and N3 sit
# in their own islands at the right end, staggered so that P3's VSS strap
# passes over N3's finger and N3's VDD strap passes the end of the P row.
cell.sticks = [
    diff("X", "X"),
    pin("X", "high"),
    gate("P4", "N4", at="low"),
    diff("VDD", "VSS"),
    gate("P1", "N1", at="high"),
    diff("pmid", "nmid"),
    pin("A", "high"),
    gate("P2", "N2", at="high"),
    diff("n1", "n1"),
    cut(),
    diff("pmid", None),
    column(p=finger("P3", at="low"), n=contact("nmid")),
    column(p=contact("VSS"), n=finger("N3")),
    diff(None, "VDD"),
]

# ==============================================================================
# Routing
# ==============================================================================

cell.wire("pmid", "p_edge")
cell.wire("nmid", "n_edge")
cell.wire("n1", "low")
cell.wire("A", "high")
cell.wire("X", "high")
cell.poly("n1", "low", ["P3", "N3"])
