* ------------------------------------------------------------------------------
* gen_stepped.cdl   one island with devices of unequal width
* ------------------------------------------------------------------------------

.SUBCKT gen_stepped A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B

* wide inverter
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* narrow inverter
MP2 Z B VDD VDD sg13_lv_pmos m=1 w=550.00n l=130.00n ng=1
MN2 Z B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
