* ------------------------------------------------------------------------------
* dh_stnand2_1.cdl   Schmitt NAND2, drive 1
* ------------------------------------------------------------------------------

.SUBCKT dh_stnand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* N stack with its feedback device
MNA1 n1 A VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MNB1 nmid B n1 VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MNA2 n2 A nmid VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MNB2 Y B n2 VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN3 VDD Y nmid VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* P pairs with their feedback device
MPA1 pmid A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MPB1 pmid B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MPA2 Y A pmid VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MPB2 Y B pmid VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 VSS Y pmid VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
