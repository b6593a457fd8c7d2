* ------------------------------------------------------------------------------
* gen_row_cut.cdl   N row breaks under a P island that runs on
* ------------------------------------------------------------------------------

.SUBCKT gen_row_cut A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B

* inverter, A to Y
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* second stage from Y, its P device on the same island
MP2 Z B Y VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 Z B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
