* gm_cell as extraction lists it, three cascode units on OUTP
.subckt gm_cell INAP INAN INBP INBN OUTP OUTN CMO CMC ITUNE IBIAS RANGE VCM VBPC VBNC VDD VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=186 ps=1380 w=2.5 l=8
X1 x1_kn VBNC OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.5
X4 x1_kp VBNC OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.5
X7 OUTP VBNC x1_kp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.5
X9 OUTP VBPC x1_fp VDD sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.5
X11 x1_kp VBNC OUTP
+ VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.5
X12 x1_kp x3_sinka OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=8
.ends
