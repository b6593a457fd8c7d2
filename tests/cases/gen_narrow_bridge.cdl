* ------------------------------------------------------------------------------
* gen_narrow_bridge.cdl   bridges over narrow devices, rows moved to the gap
* ------------------------------------------------------------------------------

.SUBCKT gen_narrow_bridge A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* left stack
MP1 pmid A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP2 Y A pmid VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN1 nmid A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2 Y A nmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* right stack
MP3 Y A pmid VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP4 pmid A VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN3 Y A nmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN4 nmid A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
