* ------------------------------------------------------------------------------
* dh_pdly2_1.cdl   Schmitt delay with a static select of one or two stages
* ------------------------------------------------------------------------------

.SUBCKT dh_pdly2_1 A S X VDD VSS
*.PININFO A:I S:I X:O VDD:B VSS:B

* first Schmitt stage, A to n1
MP1 pmid1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 n1 A pmid1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 VSS n1 pmid1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN1 nmid1 A VSS VSS sg13_lv_nmos m=1 w=580.00n l=130.00n ng=1
MN2 n1 A nmid1 VSS sg13_lv_nmos m=1 w=580.00n l=130.00n ng=1
MN3 VDD n1 nmid1 VSS sg13_lv_nmos m=1 w=320.00n l=130.00n ng=1

* inverter, n1 to m
MP4 m n1 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN4 m n1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* second Schmitt stage, m to n2
MP5 pmid2 m VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP6 n2 m pmid2 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP7 VSS n2 pmid2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN5 nmid2 m VSS VSS sg13_lv_nmos m=1 w=580.00n l=130.00n ng=1
MN6 n2 m nmid2 VSS sg13_lv_nmos m=1 w=580.00n l=130.00n ng=1
MN7 VDD n2 nmid2 VSS sg13_lv_nmos m=1 w=320.00n l=130.00n ng=1

* select inverter, S to SB
MP8 SB S VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN8 SB S VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* transmission gates, n1 while S is low and n2 while S is high
MP9 sel S n1 VDD sg13_lv_pmos m=1 w=1.68u l=130.00n ng=2
MN9 sel SB n1 VSS sg13_lv_nmos m=1 w=580.00n l=130.00n ng=1
MP10 sel SB n2 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN10 sel S n2 VSS sg13_lv_nmos m=1 w=580.00n l=130.00n ng=1

* output inverter, one finger on each side of X
MP11A X sel VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP11B X sel VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN11A X sel VSS VSS sg13_lv_nmos m=1 w=580.00n l=130.00n ng=1
MN11B X sel VSS VSS sg13_lv_nmos m=1 w=580.00n l=130.00n ng=1
.ENDS
