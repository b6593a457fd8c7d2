# ------------------------------------------------------------------------------
# dh_stbuf_1.py   Schmitt buffer, drive 1
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, cut, diff, gate, pin

# ==============================================================================
# Devices: drain, gate, source; bodies on their rails
# ==============================================================================

cell = Cell("dh_stbuf_1", ports=["A", "X", "VDD", "VSS"])
cell.functions = {"X": "A"}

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
# Stick order, left to right (P row, N row)
# ==============================================================================

# P3 and N3 reach the far rail: N3's VDD strap crosses P3's drain where it
# has no contact, and P3's VSS strap passes right of the N row.
cell.sticks = [
    pin("A"),
    diff("n1", "n1"),
    gate("P2", "N2"),
    diff("pmid", "nmid"),
    gate("P1", "N1"),
    diff("VDD", "VSS"),
    cut(contact="n1"),
    diff("pmid", "nmid"),
    gate("P3", "N3"),
    diff(".", "VDD"),
    diff("VSS", None),
    cut(),
    diff("VDD", "VSS"),
    gate("P4", "N4"),
    diff("X", "X"),
]

# Metal1 tracks between the rows: upper, middle, lower
cell.tracks = {"pmid": "upper", "n1": "middle", "nmid": "lower"}
