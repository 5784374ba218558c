* ----------------------------------------------------------------------------
* derivedladder.spice   fourth-order elliptic Gm-C ladder
* ----------------------------------------------------------------------------

.subckt derivedladder INP INN OUTP OUTN ITUNE IREF RANGE PD VCM VDD VSS
* bias, mode inputs, and five identical cells on the ten unit inputs; the
* master copies stay off (derivedladder_tuned uses them)
XB IREF ITUNE RANGE PD VCM vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 VDD VSS ise
+ VSS it6 it7 ib6 ib7 ib8 gib bias_gen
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
* Passives: the grounded MIM pairs of C1, L2, C3 and L4, each on its
* series element, the floating pair of C2 between nodes 1 and 3, and the
* input common-mode sense (vcmi) that every CMFB and replica takes as its
* reference, since the node-1 pairs compare the source with V1 and I2.
XL v1p v1n i2p i2n v3p v3n OUTP OUTN INP INN vcmi VSS ise ladder_rc
.ends
