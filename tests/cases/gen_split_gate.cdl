* ------------------------------------------------------------------------------
* gen_split_gate.cdl   one gate column with P and N on different nets
* ------------------------------------------------------------------------------

.SUBCKT gen_split_gate S SB Y VDD VSS
*.PININFO S:I SB:I Y:O VDD:B VSS:B

MP1 Y S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y SB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
