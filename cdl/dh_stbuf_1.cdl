* ------------------------------------------------------------------------------
* dh_stbuf_1.cdl   Schmitt buffer, drive 1
* ------------------------------------------------------------------------------

.SUBCKT dh_stbuf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* feedback Schmitt stage
MP1 pmid A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 n1 A pmid VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 VSS n1 pmid VDD sg13_lv_pmos m=1 w=550.00n l=130.00n ng=1
MN1 nmid A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n1 A nmid VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 VDD n1 nmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* output inverter
MP4 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
