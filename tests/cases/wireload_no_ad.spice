* ----------------------------------------------------------------------------
* wireload_no_ad.spice   a MOSFET without junction areas
* ----------------------------------------------------------------------------

.subckt sink OUT G VSS
XM1 OUT G MID VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 MID G VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 as=0.58 pd=4.58 ps=4.58
.ends
