# ------------------------------------------------------------------------------
# dh_stnand2_1.py   Schmitt NAND2, drive 1
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, column, contact, cut, diff, finger, gate, pin

cell = Cell("dh_stnand2_1", ports=["A", "B", "Y", "VDD", "VSS"])
cell.functions = {"Y": "!(A&B)"}

# ==============================================================================
# Devices
# ==============================================================================

# The stack and pair devices are narrower than the buffer's so that the gap
# between the rows holds three wires at one x. A, B and pmid run side by side
# over the middle of the chain, and the two bands together may be at most
# 1.50 um tall for that.

# N stack, VSS to Y
cell.nmos("NA1", "n1", "A", "VSS", w=0.66, l=0.13)
cell.nmos("NB1", "nmid", "B", "n1", w=0.66, l=0.13)
cell.nmos("NA2", "n2", "A", "nmid", w=0.66, l=0.13)
cell.nmos("NB2", "Y", "B", "n2", w=0.66, l=0.13)
cell.nmos("N3", "VDD", "Y", "nmid", w=0.42, l=0.13)

# P pairs, VDD to pmid and pmid to Y. P3 fills the P band because it alone
# sets V_HL with A and B tied, the least margin at the hot corners.
cell.pmos("PA1", "pmid", "A", "VDD", w=0.84, l=0.13)
cell.pmos("PB1", "pmid", "B", "VDD", w=0.84, l=0.13)
cell.pmos("PA2", "Y", "A", "pmid", w=0.84, l=0.13)
cell.pmos("PB2", "Y", "B", "pmid", w=0.84, l=0.13)
cell.pmos("P3", "VSS", "Y", "pmid", w=0.84, l=0.13)

# ==============================================================================
# Stick order
# ==============================================================================

# One chain in each row, columns matched gate for gate. The P chain starts
# and ends on pmid, and P3 continues it at the right end. Only the N row
# breaks there, so N3's island starts under P3 and sits staggered as in the
# buffer, with P3's VSS strap passing over N3's finger.
cell.sticks = [
    diff("pmid", "VSS"),
    gate("PA1", "NA1", at="mid"),
    diff("VDD", "."),
    pin("A", "mid"),
    gate("PB1", "NB1", at="low"),
    diff("pmid", "nmid"),
    pin("B", "low"),
    gate("PA2", "NA2", at="mid"),
    diff("Y", "."),
    gate("PB2", "NB2", at="low"),
    diff("pmid", "Y"),
    pin("Y", "high"),
    cut("n"),
    column(p=finger("P3", at="high"), n=contact("nmid")),
    column(p=contact("VSS"), n=finger("N3")),
    diff(None, "VDD"),
]

# ==============================================================================
# Routing
# ==============================================================================

# pmid of the left pmid column passes the VDD column in the gap, above A and B
cell.wire("pmid", "high", ["PA1", "PB1"])
cell.wire("pmid", "p_edge", ["PA2", "PB2", "P3"])
cell.wire("nmid", "n_edge")
cell.wire("A", "mid")
cell.wire("B", "low")
cell.wire("Y", "high")
cell.poly("Y", "low", ["P3", "N3"])
