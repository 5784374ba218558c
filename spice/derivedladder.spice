* ----------------------------------------------------------------------------
* derivedladder.spice   fourth-order elliptic Gm-C ladder
* ----------------------------------------------------------------------------

.subckt derivedladder INP INN OUTP OUTN ITUNE IREF RANGE VCM VDD VSS
XB IREF ITUNE VCM vbpc vbnc it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 VDD VSS bias_gen
XG1 INP INN INP INN v1p v1n cm1 cm1 it1 ib1 RANGE VCM vbpc vbnc VDD VSS gm_cell
XG2 v1n v1p i2n i2p v1p v1n cm1 cm1 it2 ib2 RANGE VCM vbpc vbnc VDD VSS gm_cell
XG3 v1p v1n v3n v3p i2p i2n cm3 cm3 it3 ib3 RANGE VCM vbpc vbnc VDD VSS gm_cell
XG4 i2p i2n OUTN OUTP v3p v3n cm4 cm4 it4 ib4 RANGE VCM vbpc vbnc VDD VSS gm_cell
XG5 v3p v3n OUTN OUTP OUTP OUTN cm5 cm5 it5 ib5 RANGE VCM vbpc vbnc VDD VSS gm_cell
XR1p v1p c1p sky130_fd_pr__res_generic_po W=2 L=2.25
XC1p c1p VSS sky130_fd_pr__cap_mim_m3_1 W=44.33 L=44.33 MF=1
XR1n v1n c1n sky130_fd_pr__res_generic_po W=2 L=2.25
XC1n c1n VSS sky130_fd_pr__cap_mim_m3_1 W=44.33 L=44.33 MF=1
XR2p i2p c2p sky130_fd_pr__res_generic_po W=2 L=2.03
XC2p c2p VSS sky130_fd_pr__cap_mim_m3_1 W=46.69 L=46.69 MF=1
XR2n i2n c2n sky130_fd_pr__res_generic_po W=2 L=2.03
XC2n c2n VSS sky130_fd_pr__cap_mim_m3_1 W=46.69 L=46.69 MF=1
XR3p v3p c3p sky130_fd_pr__res_generic_po W=2 L=1.74
XC3p c3p VSS sky130_fd_pr__cap_mim_m3_1 W=50.35 L=50.35 MF=1
XR3n v3n c3n sky130_fd_pr__res_generic_po W=2 L=1.74
XC3n c3n VSS sky130_fd_pr__cap_mim_m3_1 W=50.35 L=50.35 MF=1
XR4p OUTP c4p sky130_fd_pr__res_generic_po W=2 L=3.08
XC4p c4p VSS sky130_fd_pr__cap_mim_m3_1 W=42.68 L=42.68 MF=1
XR4n OUTN c4n sky130_fd_pr__res_generic_po W=2 L=3.08
XC4n c4n VSS sky130_fd_pr__cap_mim_m3_1 W=42.68 L=42.68 MF=1
XCBp v1p v3p sky130_fd_pr__cap_mim_m3_1 W=20.21 L=20.21 MF=1
XCBn v1n v3n sky130_fd_pr__cap_mim_m3_1 W=20.21 L=20.21 MF=1
.ends
