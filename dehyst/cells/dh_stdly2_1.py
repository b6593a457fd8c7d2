# ------------------------------------------------------------------------------
# dh_stdly2_1.py   Schmitt delay buffer, two stages, drive 1
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, column, contact, cut, diff, finger, gate, pin

cell = Cell("dh_stdly2_1", ports=["A", "X", "VDD", "VSS"])
cell.functions = {"X": "A"}
cell.stage("n1", output="X", function="!n1", held={"A": 0})

# ==============================================================================
# Devices
# ==============================================================================

# delay stage, A to n1, long P channels
cell.pmos("P1", "pmid1", "A", "VDD", w=1.12, l=0.25)
cell.pmos("P2", "n1", "A", "pmid1", w=1.12, l=0.25)
cell.pmos("P3", "VSS", "n1", "pmid1", w=1.12, l=0.13)
cell.nmos("N1", "nmid1", "A", "VSS", w=0.39, l=0.13)
cell.nmos("N2", "n1", "A", "nmid1", w=0.39, l=0.13)
cell.nmos("N3", "VDD", "n1", "nmid1", w=0.74, l=0.13)

# output stage, n1 to X, two fingers in each stack device
cell.pmos("P4", "pmid2", "n1", "VDD", w=2.24, l=0.13, ng=2)
cell.pmos("P5", "X", "n1", "pmid2", w=2.24, l=0.13, ng=2)
cell.nmos("N4", "nmid2", "n1", "VSS", w=1.48, l=0.13, ng=2)
cell.nmos("N5", "X", "n1", "nmid2", w=1.48, l=0.13, ng=2)

# feedback widths set the margin at sf and fs, 125 C
cell.pmos("P6", "VSS", "X", "pmid2", w=0.90, l=0.13)
cell.nmos("N6", "VDD", "X", "nmid2", w=0.45, l=0.13)

# ==============================================================================
# Stick order
# ==============================================================================

# The output stage is one island in each row, the N row one column left of
# the P row, so every column holds a contact in one row and a finger in the
# other. P6's VSS strap and N6's VDD strap then pass the opposite row over a
# finger or past its end. The delay stage follows with its feedback islands
# staggered the same way. All n1 fingers share one poly bar.
cell.sticks = [
    column(n=contact("VDD")),
    column(p=contact("VSS"), n=finger("N6")),
    column(p=finger("P6", at="low"), n=contact("nmid2")),
    column(p=contact("pmid2"), n=finger("N5")),
    pin("X", "low"),
    column(p=finger("P5"), n=contact("X")),
    column(p=contact("X"), n=finger("N5")),
    column(p=finger("P5"), n=contact("nmid2")),
    column(p=contact("pmid2"), n=finger("N4")),
    column(p=finger("P4"), n=contact("VSS")),
    column(p=contact("VDD"), n=finger("N4")),
    column(p=finger("P4"), n=contact("nmid2")),
    column(p=contact("pmid2")),
    cut(),
    column(n=contact("VDD")),
    column(p=contact("VSS"), n=finger("N3")),
    column(p=finger("P3", at="high"), n=contact("nmid1")),
    column(p=contact("pmid1")),
    cut(),
    diff("n1", "n1"),
    gate("P2", "N2", at="low"),
    diff("pmid1", "nmid1"),
    pin("A", "low"),
    gate("P1", "N1", at="low"),
    diff("VDD", "VSS"),
]

# ==============================================================================
# Routing
# ==============================================================================

# pmid2 and nmid2 cross the output column along the band edges and the rail
# columns in the gap
cell.wire("pmid2", "p_edge", ["P5"])
cell.wire("pmid2", "high", ["P4"])
cell.wire("nmid2", "n_edge", ["N5"])
cell.wire("nmid2", "low", ["N4"])
cell.wire("X", "low")
cell.poly("X", "low", ["P6", "N6"])

cell.wire("pmid1", "p_edge")
cell.wire("nmid1", "n_edge")
cell.wire("n1", "high")
cell.poly("n1", "high", ["P3", "N3", "P4", "N4", "P5", "N5"])
cell.wire("A", "low")
