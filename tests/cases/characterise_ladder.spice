* ----------------------------------------------------------------------------
* characterise_ladder.spice   ladder with wire loads, values counted by hand
* ----------------------------------------------------------------------------

* an unrelated cell in front, with nets of the same names
.subckt other A B VSS
XL v1p v1n i2p i2n v3p v3n OUTP OUTN A B vcmi VSS ise ladder_rc
Cwire1 v1p VSS 9f
.ends

.subckt derivedladder INP INN OUTP OUTN ITUNE IREF RANGE PD VCM VDD VSS
XB IREF ITUNE RANGE PD VCM vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 VDD VSS ise VSS it6 it7 ib6 ib7 ib8 gib bias_gen
XG1 INP INN v1n v1p v1p v1n cm1 cm1 it1 ib1 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XG5 v3p v3n OUTN OUTP OUTP OUTN cm5 cm5 it5 ib5 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
* passives, one line continued
XL v1p v1n i2p i2n v3p v3n OUTP OUTN
+ INP INN vcmi VSS ise ladder_rc
Cwire1 vbpc VSS 4f
Cwire13 v1n VSS 4f
Cwire14 v1p VSS 4f
Cwire16 vcmi VSS 5f
Cwire17 i2n VSS 3f
Cwire18 i2p VSS 3f
Cwire19 v3n VSS 3.5f
Cwire20 VSS v3p 2.5f
.ends
