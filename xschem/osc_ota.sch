v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -700 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -900 -660 0 0 {name=p2 lab=INM}
C {devices/opin.sym} -900 -620 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -900 -580 0 0 {name=p4 lab=G}
C {devices/iopin.sym} -900 -540 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -500 0 0 {name=p6 lab=VSS}
T {five-transistor amplifier} -500 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -700 0 0 {name=M1
W=2
L=1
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
C {devices/lab_pin.sym} -480 -730 0 1 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -520 -700 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -480 -670 0 1 {name=l3 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -480 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {inputs sit near VDD - 0.6 V} -340 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -560 0 0 {name=M2
W=2
L=1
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
C {devices/lab_pin.sym} -480 -590 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -520 -560 0 0 {name=l6 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l7 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -480 -560 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same as M1} -340 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -500 -420 0 0 {name=MT
W=0.42
L=2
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
C {devices/lab_pin.sym} -480 -450 0 1 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -520 -420 0 0 {name=l10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -480 -390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -420 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {about 1 uA from the IBIAS gate} -340 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -280 0 0 {name=ML1
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l13 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -520 -280 0 0 {name=l14 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -480 -310 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {mirror load} -340 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -140 0 0 {name=ML2
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -480 -110 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -520 -140 0 0 {name=l18 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -140 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same as ML1} -340 -162 0 0 0.2 0.2 {layer=8}
