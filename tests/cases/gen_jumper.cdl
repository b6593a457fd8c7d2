* ------------------------------------------------------------------------------
* gen_jumper.cdl   input fingers on both sides of the output wall
* ------------------------------------------------------------------------------

.SUBCKT gen_jumper A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

MP1 Y A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
.ENDS
