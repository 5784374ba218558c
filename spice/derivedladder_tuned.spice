* ----------------------------------------------------------------------------
* derivedladder_tuned.spice   filter with its tuning loop's analog blocks
* ----------------------------------------------------------------------------

* The DAC lines, DAC_EN, OSC_EN, MCLK and AMP_OK are logic levels for the
* tuning logic. With DAC_EN and OSC_EN low the DAC and the master draw
* nothing, and ITUNE takes an external tuning current as in derivedladder.
.subckt derivedladder_tuned INP INN OUTP OUTN ITUNE IREF RANGE PD VCM
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B6 B5 B4 B3 B2 B1 B0
+ DAC_EN OSC_EN MCLK AMP_OK VDD VSS

* filter, wired as derivedladder, with bias_gen's master copies in use
XB IREF ITUNE RANGE PD VCM vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 VDD VSS ise
+ OSC_EN it6 it7 ib6 ib7 ib8 gib bias_gen
XG1 INP INN v1n v1p v1p v1n cm1 cm1 it1 ib1 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XG2 INP INN i2n i2p v1p v1n cm1 cm1 it2 ib2 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XG3 v1p v1n v3n v3p i2p i2n cm3 cm3 it3 ib3 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XG4 i2p i2n OUTN OUTP v3p v3n cm4 cm4 it4 ib4 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XG5 v3p v3n OUTN OUTP OUTP OUTN cm5 cm5 it5 ib5 rsel pdown vcmi vbpc vbnc VDD VSS gm_cell
XL v1p v1n i2p i2n v3p v3n OUTP OUTN INP INN vcmi VSS ise ladder_rc

* master, comparator and the DAC into the ITUNE pin
XO it6 it7 ib6 ib7 vbpc vbnc rsel vcmi ise OSC_EN oscp oscn AMP_OK VDD VSS tune_osc
XK oscp oscn MCLK ib8 OSC_EN VDD VSS tune_cmp
XD gib vbpc ITUNE DAC_EN T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ B6 B5 B4 B3 B2 B1 B0 VDD VSS tune_dac
.ends
