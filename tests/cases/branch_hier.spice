* gm_cell in the form the schematic netlists it, cut to a few devices, the
* cascode inside gm_ota
.subckt gm_cell INAP INAN INBP INBN OUTP OUTN CMO CMC ITUNE IBIAS RANGE VCM VBPC VBNC VDD VSS
X1 INAP INAN INBP INBN OUTP OUTN ITUNE tailb sharea shareb sinka sinkb VBPC VBNC CMC VDD VSS gm_ota
X2 OUTP OUTN VCM CMO IBIAS VDD VSS cmfb_dda
.ends
.subckt gm_ota INAP INAN INBP INBN OUTP OUTN TAILA TAILB SHAREA SHAREB SINKA SINKB VBPC VBNC CMC VDD VSS
XMncp OUTP VBNC kp VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=8
XMncn OUTN VBNC kn VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.5 nf=1 mult=8
.ends
.subckt cmfb_dda OUTP OUTN VCM CMO IBIAS VDD VSS
XMd1 a OUTP t1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 mult=2
.ends
