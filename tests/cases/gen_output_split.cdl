* ------------------------------------------------------------------------------
* gen_output_split.cdl   NAND2 whose P and N outputs sit in different columns
* ------------------------------------------------------------------------------

.SUBCKT gen_output_split A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 mid A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B mid VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
