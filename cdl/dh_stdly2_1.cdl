* ------------------------------------------------------------------------------
* dh_stdly2_1.cdl   Schmitt delay buffer, two stages, drive 1
* ------------------------------------------------------------------------------

.SUBCKT dh_stdly2_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* delay Schmitt stage
MP1 pmid1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=250.00n ng=1
MP2 n1 A pmid1 VDD sg13_lv_pmos m=1 w=1.12u l=250.00n ng=1
MP3 VSS n1 pmid1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 nmid1 A VSS VSS sg13_lv_nmos m=1 w=390.00n l=130.00n ng=1
MN2 n1 A nmid1 VSS sg13_lv_nmos m=1 w=390.00n l=130.00n ng=1
MN3 VDD n1 nmid1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* output Schmitt stage
MP4 pmid2 n1 VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP5 X n1 pmid2 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP6 VSS X pmid2 VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN4 nmid2 n1 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN5 X n1 nmid2 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN6 VDD X nmid2 VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
.ENDS
