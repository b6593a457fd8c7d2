# ------------------------------------------------------------------------------
# dh_pdly2_1.py   Schmitt delay with a static select of one or two stages
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, column, contact, cut, diff, finger, gate, pin

cell = Cell("dh_pdly2_1", ports=["A", "S", "X", "VDD", "VSS"])
cell.functions = {"X": "A"}
cell.settings = ["S"]
cell.select("sel", "S", low="n1", high="n2")
cell.stage("m", output="X", function="m", held={"A": 0, "S": 1})

# ==============================================================================
# Devices
# ==============================================================================

# Every P finger is at most 0.84 um and every N finger at most 0.58 um wide,
# so the gap between the rows holds three levels that do not touch.

# first Schmitt stage, A to n1
cell.pmos("P1", "pmid1", "A", "VDD", w=0.84, l=0.13)
cell.pmos("P2", "n1", "A", "pmid1", w=0.84, l=0.13)
cell.pmos("P3", "VSS", "n1", "pmid1", w=0.42, l=0.13)
cell.nmos("N1", "nmid1", "A", "VSS", w=0.58, l=0.13)
cell.nmos("N2", "n1", "A", "nmid1", w=0.58, l=0.13)
cell.nmos("N3", "VDD", "n1", "nmid1", w=0.32, l=0.13)

# inverter, n1 to m
cell.pmos("P4", "m", "n1", "VDD", w=0.56, l=0.13)
cell.nmos("N4", "m", "n1", "VSS", w=0.42, l=0.13)

# second Schmitt stage, m to n2
cell.pmos("P5", "pmid2", "m", "VDD", w=0.84, l=0.13)
cell.pmos("P6", "n2", "m", "pmid2", w=0.84, l=0.13)
cell.pmos("P7", "VSS", "n2", "pmid2", w=0.42, l=0.13)
cell.nmos("N5", "nmid2", "m", "VSS", w=0.58, l=0.13)
cell.nmos("N6", "n2", "m", "nmid2", w=0.58, l=0.13)
cell.nmos("N7", "VDD", "n2", "nmid2", w=0.32, l=0.13)

# select inverter, S to SB
cell.pmos("P8", "SB", "S", "VDD", w=0.56, l=0.13)
cell.nmos("N8", "SB", "S", "VSS", w=0.42, l=0.13)

# transmission gates, n1 while S is low and n2 while S is high. With A low,
# sel rests high and a strike on it is restored from n1 or n2 through P9 or
# P10, so their widths set its critical charge. P9 has a second finger
# because the one-stage setting is compared with a kit gate whose weakest
# node is harder than that of the gate the two-stage setting meets.
cell.pmos("P9", "sel", "S", "n1", w=1.68, l=0.13, ng=2)
cell.nmos("N9", "sel", "SB", "n1", w=0.58, l=0.13)
cell.pmos("P10", "sel", "SB", "n2", w=0.84, l=0.13)
cell.nmos("N10", "sel", "S", "n2", w=0.58, l=0.13)

# output inverter, sel to X, one finger on each side of X
cell.pmos("P11A", "X", "sel", "VDD", w=0.56, l=0.13)
cell.pmos("P11B", "X", "sel", "VDD", w=0.56, l=0.13)
cell.nmos("N11A", "X", "sel", "VSS", w=0.58, l=0.13)
cell.nmos("N11B", "X", "sel", "VSS", w=0.58, l=0.13)

# ==============================================================================
# Stick order
# ==============================================================================

# The stages and the inverter run left to right as in the buffer. The two
# transmission gates sit on either side of the output inverter, whose fingers
# are split on sel, so S runs as one poly bar at mid from N10 to the select
# inverter. SB and the stage outputs n1 and n2 cross the walls on Metal2.
# P9's second finger has no N partner, and its sel diffusion joins the first
# along the P band edge over the n1 column.
cell.sticks = [
    diff("VDD", "VSS"),
    gate("P1", "N1", at="high"),
    diff("pmid1", "nmid1"),
    pin("A", "high"),
    gate("P2", "N2", at="high"),
    diff("n1", "n1"),
    cut(),
    diff("pmid1", None),
    column(p=finger("P3", at="high"), n=contact("nmid1")),
    column(p=contact("VSS"), n=finger("N3")),
    diff(None, "VDD"),
    cut(),
    diff("m", "m"),
    gate("P4", "N4"),
    diff("VDD", "VSS"),
    gate("P5", "N5", at="mid"),
    diff("pmid2", "nmid2"),
    gate("P6", "N6", at="mid"),
    diff("n2", "n2"),
    cut(),
    diff("pmid2", None),
    column(p=finger("P7", at="high"), n=contact("nmid2")),
    column(p=contact("VSS"), n=finger("N7")),
    diff(None, "VDD"),
    cut(),
    diff("n2", "n2"),
    column(p=finger("P10", at="high", reach="mid"), n=finger("N10")),
    diff("sel", "sel"),
    cut(),
    diff("VDD", "VSS"),
    column(p=finger("P11A", at="high", reach="low"), n=finger("N11A", at="low"), split=True),
    diff("X", "X"),
    pin("X", "high"),
    column(p=finger("P11B", at="high", reach="low"), n=finger("N11B", at="low"), split=True),
    diff("VDD", "VSS"),
    cut(),
    diff("sel", "sel"),
    column(p=finger("P9"), n=finger("N9", at="low", reach="mid")),
    diff("n1", "n1"),
    column(p=finger("P9")),
    diff("sel", None),
    cut(),
    diff("SB", "SB"),
    gate("P8", "N8", at="low"),
    pin("S", "low"),
    diff("VDD", "VSS"),
]

# ==============================================================================
# Routing
# ==============================================================================

cell.wire("pmid1", "p_edge")
cell.wire("nmid1", "n_edge")
cell.wire("A", "high")
cell.wire("n1", "high", ["P2", "N2", "P3"])
cell.poly("n1", "low", ["P3", "N3", "P4", "N4"])

cell.wire("m", "mid")
cell.wire("pmid2", "p_edge")
cell.wire("nmid2", "n_edge")
cell.wire("n2", "high", ["P6", "N6", "P7"])
cell.poly("n2", "low", ["P7", "N7"])

cell.wire("sel", "high", ["P10", "N10", "P11A"])
cell.wire("sel", "p_edge", ["P9"])
cell.wire("sel", "high", ["N9", "P11B"])
cell.poly("sel", "low", ["N11A", "N11B"])
cell.wire("X", "high")
cell.poly("S", "mid", ["N10", "P9", "P8", "N8"])
cell.wire("S", "low", ["P8", "N8"])

cell.metal2("n1", "low", ["P2", "N2", "P9", "N9"])
cell.metal2("n2", "high", ["P6", "N6", "P10", "N10"])
cell.metal2("SB", "mid")
