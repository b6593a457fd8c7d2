# ------------------------------------------------------------------------------
# char_nand2.py   made-up two-input NAND
# ------------------------------------------------------------------------------

from dehyst.layout.cell import Cell

cell = Cell("char_nand2", ports=["A", "B", "Y", "VDD", "VSS"])
cell.functions = {"Y": "!(A&B)"}
