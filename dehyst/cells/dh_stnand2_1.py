# ------------------------------------------------------------------------------
# dh_stnand2_1.py   Schmitt NAND2, drive 1
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, column, contact, diff, finger, gate, pin

cell = Cell("dh_stnand2_1", ports=["A", "B", "Y", "VDD", "VSS"])
cell.functions = {"Y": "!(A&B)"}

# ==============================================================================
# Devices
# ==============================================================================

# With A low and B high the stack node n2 hangs on Y through NB2, and only
# the A path holds Y up, so PA1 and PA2 take two fingers each. The bands
# are sized for two gap levels: 1.00 um of P and 0.90 um of N leave 0.92 um
# between them, the least that keeps the poly of the split column apart.

# N stack, VSS to Y
cell.nmos("NB1", "n1", "B", "VSS", w=0.90, l=0.13)
cell.nmos("NA1", "nmid", "A", "n1", w=0.90, l=0.13)
cell.nmos("NA2", "n2", "A", "nmid", w=0.90, l=0.13)
cell.nmos("NB2", "Y", "B", "n2", w=0.90, l=0.13)
cell.nmos("N3", "VDD", "Y", "nmid", w=0.90, l=0.13)

# P pairs, VDD to pmid and pmid to Y. P3 fills the band because it alone
# sets V_HL with A and B tied, and PA1 and PB1 stay below the band so that
# this margin holds at ff, 1.32 V, 125 C.
cell.pmos("PA1", "pmid", "A", "VDD", w=1.56, l=0.13, ng=2)
cell.pmos("PB1", "pmid", "B", "VDD", w=0.80, l=0.13)
cell.pmos("PA2", "Y", "A", "pmid", w=2.00, l=0.13, ng=2)
cell.pmos("PB2", "Y", "B", "pmid", w=1.40, l=0.13, ng=2)
cell.pmos("P3", "VSS", "Y", "pmid", w=1.00, l=0.13)

# ==============================================================================
# Stick order
# ==============================================================================

# One P chain from VDD to P3's VSS. The four A fingers sit side by side and
# share one poly bar. The N stack runs from under the inner VDD column to
# the Y column, with NB1 split under PA1's second finger, and N3's island
# starts under P3, staggered as in the buffer.
cell.sticks = [
    diff("VDD", None),
    column(p=finger("PB1")),
    diff("pmid", None),
    column(p=finger("PA1")),
    diff("VDD", "VSS"),
    column(p=finger("PA1"), n=finger("NB1", at="low"), split=True),
    diff("pmid", "."),
    gate("PA2", "NA1", at="high"),
    pin("A", "high"),
    diff("Y", "nmid"),
    gate("PA2", "NA2"),
    pin("B", "low"),
    diff("pmid", "."),
    gate("PB2", "NB2", at="low"),
    diff("Y", "Y"),
    column(p=finger("PB2")),
    pin("Y", "high"),
    diff("pmid", None),
    column(p=finger("P3", at="high"), n=contact("nmid")),
    column(p=contact("VSS"), n=finger("N3")),
    diff(None, "VDD"),
]

# ==============================================================================
# Routing
# ==============================================================================

# pmid of PB1 and PA1 passes the inner VDD column in the gap
cell.wire("pmid", "high", ["PB1", "PA1"])
cell.wire("pmid", "p_edge", ["PA2", "PB2", "P3"])
cell.wire("nmid", "n_edge")
cell.wire("A", "high", ["PA2"])
cell.wire("B", "low")
cell.wire("Y", "high")
cell.poly("A", "high", ["PA1", "PA2"])
cell.poly("B", "low", ["PB1", "NB1"])
cell.poly("B", "low", ["PB2"])
cell.poly("Y", "low", ["P3", "N3"])
