* ------------------------------------------------------------------------------
* gen_far_pin.cdl   pins beyond the far wall, reached only by Metal2
* ------------------------------------------------------------------------------

.SUBCKT gen_far_pin A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

MP1 Y A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
.ENDS
