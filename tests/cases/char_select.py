# ------------------------------------------------------------------------------
# char_select.py   made-up buffer with a static select S
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell, pin

cell = Cell("char_select", ports=["S", "A", "X", "VDD", "VSS"])
cell.functions = {"X": "A"}
cell.settings = ["S"]
cell.sticks = [pin("S"), pin("A")]
