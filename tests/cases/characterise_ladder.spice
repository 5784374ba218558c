* ----------------------------------------------------------------------------
* characterise_ladder.spice   ladder with wire loads, values counted by hand
* ----------------------------------------------------------------------------

* an unrelated cell in front, with parts of the same names
.subckt other A B VSS
XR1p A B sky130_fd_pr__res_generic_po W=2 L=1
XC1p A VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
Cwire1 A VSS 9f
.ends

.subckt derivedladder INP INN OUTP OUTN ITUNE IREF RANGE VCM VDD VSS
XB IREF ITUNE VCM vbpc vbnc it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 VDD VSS bias_gen
XG1 INP INN v1n v1p v1p v1n cm1 cm1 it1 ib1 RANGE vcmi vbpc vbnc VDD VSS gm_cell
XG5 v3p v3n OUTN OUTP OUTP OUTN cm5 cm5 it5 ib5 RANGE vcmi vbpc vbnc VDD VSS gm_cell
XRSp INP vcmi VSS sky130_fd_pr__res_high_po W=0.69 L=200
XRSn INN vcmi VSS sky130_fd_pr__res_high_po W=0.69 L=200
XCS vcmi VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
* node 1
XR1p v1p c1p sky130_fd_pr__res_generic_po W=2 L=4.74
XC1p c1p VSS sky130_fd_pr__cap_mim_m3_1 W=44.33 L=44.33 MF=1
XR1n v1n c1n sky130_fd_pr__res_generic_po W=2 L=4.74
XC1n c1n VSS sky130_fd_pr__cap_mim_m3_1 W=44.33 L=44.33 MF=1
* node 2
XR2p i2p c2p sky130_fd_pr__res_generic_po W=2 L=4.28
XC2p c2p VSS sky130_fd_pr__cap_mim_m3_1 W=46.69 L=46.69 MF=1
XR2n i2n c2n sky130_fd_pr__res_generic_po W=2 L=4.28
XC2n c2n VSS sky130_fd_pr__cap_mim_m3_1 W=46.69 L=46.69 MF=1
* node 3, one line continued
XR3p v3p c3p sky130_fd_pr__res_generic_po W=2 L=3.66
XC3p c3p VSS sky130_fd_pr__cap_mim_m3_1 W=50.35 L=50.35 MF=1
XR3n v3n c3n sky130_fd_pr__res_generic_po
+ W=2 L=3.66
XC3n c3n VSS sky130_fd_pr__cap_mim_m3_1 W=50.35 L=50.35 MF=1
* node 4, on the output ports
XR4p OUTP c4p sky130_fd_pr__res_generic_po W=2 L=6.48
XC4p c4p VSS sky130_fd_pr__cap_mim_m3_1 W=42.68 L=42.68 MF=1
XR4n OUTN c4n sky130_fd_pr__res_generic_po W=2 L=6.48
XC4n c4n VSS sky130_fd_pr__cap_mim_m3_1 W=42.68 L=42.68 MF=1
* bridge between nodes 1 and 3
XCBp v1p v3p sky130_fd_pr__cap_mim_m3_1 W=20.21 L=20.21 MF=1
XCBn v1n v3n sky130_fd_pr__cap_mim_m3_1 W=20.21 L=20.21 MF=1
Cwire1 vbpc VSS 4f
Cwire13 v1n VSS 4f
Cwire14 v1p VSS 4f
Cwire16 vcmi VSS 5f
Cwire17 i2n VSS 3f
Cwire18 i2p VSS 3f
Cwire19 v3n VSS 3.5f
Cwire20 v3p VSS 3.5f
Cwire24 c1p VSS 2f
Cwire25 c1n VSS 2f
Cwire26 c2p VSS 2f
Cwire27 c2n VSS 2f
Cwire28 c3p VSS 2.5f
Cwire29 c3n VSS 1.5f
Cwire30 c4p VSS 2f
Cwire31 VSS c4n 1f
.ends
