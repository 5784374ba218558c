v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -700 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -900 -660 0 0 {name=p2 lab=N}
C {devices/ipin.sym} -900 -620 0 0 {name=p3 lab=VSE}
C {devices/iopin.sym} -900 -580 0 0 {name=p4 lab=VSS}
T {integrating capacitor, q = 1: 3.600 pF a side} -500 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -700 0 0 {name=CP model=cap_mim_m3_1 W=14.25 L=14.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} -500 -730 0 0 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -500 -670 0 0 {name=l2 sig_type=std_logic lab=BP}
T {ladder_rc unit, 8 units, 3.318 pF} -340 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -560 0 0 {name=CPR model=cap_mim_m3_1 W=14.25 L=9.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -590 0 0 {name=l3 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -500 -530 0 0 {name=l4 sig_type=std_logic lab=BP}
T {remainder, 282.2 fF} -340 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -420 0 0 {name=CN model=cap_mim_m3_1 W=14.25 L=14.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} -500 -450 0 0 {name=l5 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -500 -390 0 0 {name=l6 sig_type=std_logic lab=BN}
T {same as CP} -340 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -280 0 0 {name=CNR model=cap_mim_m3_1 W=14.25 L=9.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -310 0 0 {name=l7 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -500 -250 0 0 {name=l8 sig_type=std_logic lab=BN}
T {same as CPR} -340 -302 0 0 0.2 0.2 {layer=8}
T {series element, gate on the ladder replica} 800 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MEP
W=45
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l9 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l10 sig_type=std_logic lab=VSE}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {45 um per 3.6 pF, as the ladder unit pair} 960 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 -560 0 0 {name=MEN
W=45
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l13 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l14 sig_type=std_logic lab=VSE}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as MEP} 960 -582 0 0 0.2 0.2 {layer=8}
