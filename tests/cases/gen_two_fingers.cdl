* ------------------------------------------------------------------------------
* gen_two_fingers.cdl   inverter of two fingers a device
* ------------------------------------------------------------------------------

.SUBCKT gen_two_fingers A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

MP1 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
.ENDS
