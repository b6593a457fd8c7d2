* ------------------------------------------------------------------------------
* dh_stnand2_1.cdl   Schmitt NAND2, drive 1
* ------------------------------------------------------------------------------

.SUBCKT dh_stnand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* N stack with its feedback device
MNB1 n1 B VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MNA1 nmid A n1 VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MNA2 n2 A nmid VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MNB2 Y B n2 VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN3 VDD Y nmid VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1

* P pairs with their feedback device
MPA1 pmid A VDD VDD sg13_lv_pmos m=1 w=1560.00n l=130.00n ng=2
MPB1 pmid B VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MPA2 Y A pmid VDD sg13_lv_pmos m=1 w=2000.00n l=130.00n ng=2
MPB2 Y B pmid VDD sg13_lv_pmos m=1 w=1400.00n l=130.00n ng=2
MP3 VSS Y pmid VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
.ENDS
