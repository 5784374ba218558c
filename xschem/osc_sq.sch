v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -700 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -900 -660 0 0 {name=p2 lab=N}
C {devices/opin.sym} -900 -620 0 0 {name=p3 lab=X}
C {devices/opin.sym} -900 -580 0 0 {name=p4 lab=Y}
C {devices/ipin.sym} -900 -540 0 0 {name=p5 lab=G}
C {devices/iopin.sym} -900 -500 0 0 {name=p6 lab=VSS}
T {offset pair 4:1} -500 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -700 0 0 {name=MAA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -480 -730 0 1 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -520 -700 0 0 {name=l2 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -480 -670 0 1 {name=l3 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -480 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit, four in parallel: the 4:1 offset} -340 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -560 0 0 {name=MAB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -480 -590 0 1 {name=l5 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -520 -560 0 0 {name=l6 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l7 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -480 -560 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {unit} -340 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -420 0 0 {name=MAC
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -480 -450 0 1 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -520 -420 0 0 {name=l10 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -480 -390 0 1 {name=l11 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -480 -420 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit} -340 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -280 0 0 {name=MAD
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -480 -310 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -520 -280 0 0 {name=l14 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l15 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {unit} -340 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -140 0 0 {name=MAS
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -520 -140 0 0 {name=l18 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -480 -110 0 1 {name=l19 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -480 -140 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit} -340 -162 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MT1
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l21 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -520 0 0 0 {name=l22 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -480 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {about 0.55 uA from the IBIAS gate} -340 -22 0 0 0.2 0.2 {layer=8}
T {offset pair 1:4} 800 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -700 0 0 {name=MBS
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l25 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l26 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l27 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {unit} 960 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -560 0 0 {name=MBA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l29 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l30 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l31 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {unit, mirror image of the first pair} 960 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -420 0 0 {name=MBB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l34 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l35 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {unit} 960 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -280 0 0 {name=MBC
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l38 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l39 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {unit} 960 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -140 0 0 {name=MBD
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l42 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l43 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {unit} 960 -162 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT2
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l45 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l46 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 820 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {same as MT1} 960 -22 0 0 0.2 0.2 {layer=8}
