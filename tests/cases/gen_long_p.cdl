* ------------------------------------------------------------------------------
* gen_long_p.cdl   long-channel P finger over a short N finger
* ------------------------------------------------------------------------------

.SUBCKT gen_long_p A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

MP1 Y A VDD VDD sg13_lv_pmos m=1 w=600.00n l=280.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
