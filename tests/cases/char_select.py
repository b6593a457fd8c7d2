# ------------------------------------------------------------------------------
# char_select.py   made-up buffer with a static select S
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell

cell = Cell("char_select", ports=["S", "A", "X", "VDD", "VSS"])
cell.functions = {"X": "A"}
cell.settings = ["S"]
