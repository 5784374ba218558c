* ----------------------------------------------------------------------------
* derivedladder.spice   fourth-order elliptic Gm-C ladder
* ----------------------------------------------------------------------------

.subckt derivedladder INP INN OUTP OUTN ITUNE IREF RANGE PD VCM VDD VSS
* bias, mode inputs, and five identical cells on the ten unit inputs
XB IREF ITUNE RANGE PD VCM vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 VDD VSS bias_gen
* Each cell sums a and b, and each tail pairs a gate of a with a gate of b
* that is in phase with it in the passband, so every subtracted state is
* wired crossed. Node 1 takes (IN, -V1) and (IN, -I2), which is the doubled
* source current 2 IN - V1 - I2 of the terminated node; their CMFB outputs
* and trim gates are tied into one loop.
XG1 INP INN v1n v1p v1p v1n cm1 cm1 it1 ib1 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XG2 INP INN i2n i2p v1p v1n cm1 cm1 it2 ib2 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XG3 v1p v1n v3n v3p i2p i2n cm3 cm3 it3 ib3 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XG4 i2p i2n OUTN OUTP v3p v3n cm4 cm4 it4 ib4 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XG5 v3p v3n OUTN OUTP OUTP OUTN cm5 cm5 it5 ib5 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
* input common mode
* The node-1 pairs compare the source with V1 and I2, so every CMFB and
* replica takes its reference from the input common mode, not from VCM.
* Two 94 kohm arms load the 2 kohm source by 0.09 dB and add under
* 1 nV/rtHz at the input; the MIM filters the sensed node at 1.7 MHz.
XRSp INP vcmi VSS sky130_fd_pr__res_high_po W=0.69 L=200
XRSn INN vcmi VSS sky130_fd_pr__res_high_po W=0.69 L=200
XCS vcmi VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
* Grounded pairs are 2 x C0 x coefficient per side with C0 = 1.8 pF, and
* every lead resistor is 0.48 ns over its capacitor, the folding pole of
* the drawn cell at the highest setting. The output resistor is sized for
* the MIM part, since the 1 pF ADC load has none.
* C1 = 1.099: 3.956 pF, 119 ohm
XR1p v1p c1p sky130_fd_pr__res_generic_po W=2 L=4.74
XC1p c1p VSS sky130_fd_pr__cap_mim_m3_1 W=44.33 L=44.33 MF=1
XR1n v1n c1n sky130_fd_pr__res_generic_po W=2 L=4.74
XC1n c1n VSS sky130_fd_pr__cap_mim_m3_1 W=44.33 L=44.33 MF=1
* L2 = 1.219: 4.388 pF, 109 ohm
XR2p i2p c2p sky130_fd_pr__res_generic_po W=2 L=4.28
XC2p c2p VSS sky130_fd_pr__cap_mim_m3_1 W=46.69 L=46.69 MF=1
XR2n i2n c2n sky130_fd_pr__res_generic_po W=2 L=4.28
XC2n c2n VSS sky130_fd_pr__cap_mim_m3_1 W=46.69 L=46.69 MF=1
* C3 = 1.417: 5.101 pF, 93 ohm
XR3p v3p c3p sky130_fd_pr__res_generic_po W=2 L=3.66
XC3p c3p VSS sky130_fd_pr__cap_mim_m3_1 W=50.35 L=50.35 MF=1
XR3n v3n c3n sky130_fd_pr__res_generic_po W=2 L=3.66
XC3n c3n VSS sky130_fd_pr__cap_mim_m3_1 W=50.35 L=50.35 MF=1
* L4 = 1.297: 4.669 pF less the 1 pF ADC load, 165 ohm
XR4p OUTP c4p sky130_fd_pr__res_generic_po W=2 L=6.48
XC4p c4p VSS sky130_fd_pr__cap_mim_m3_1 W=42.68 L=42.68 MF=1
XR4n OUTN c4n sky130_fd_pr__res_generic_po W=2 L=6.48
XC4n c4n VSS sky130_fd_pr__cap_mim_m3_1 W=42.68 L=42.68 MF=1
* C2 = 0.2304: 0.829 pF floating pair between nodes 1 and 3
XCBp v1p v3p sky130_fd_pr__cap_mim_m3_1 W=20.21 L=20.21 MF=1
XCBn v1n v3n sky130_fd_pr__cap_mim_m3_1 W=20.21 L=20.21 MF=1
.ends
