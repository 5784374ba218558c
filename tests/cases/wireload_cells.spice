* ----------------------------------------------------------------------------
* wireload_cells.spice   three cells with wire loads counted by hand
* ----------------------------------------------------------------------------

.subckt stage IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM2 OUT BIAS TOP VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 TOP BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 bias BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 BIAS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=10
.ends

.subckt chain A Y VDD vss
x1 A MID VDD VSS stage
x2 MID Y VDD VSS stage
XC1 MID VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends

.subckt link P Q
R1 P Q 1k
.ends
