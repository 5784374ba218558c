v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -700 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -900 -660 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -900 -620 0 0 {name=p3 lab=RANGE}
C {devices/ipin.sym} -900 -580 0 0 {name=p4 lab=RB}
C {devices/iopin.sym} -900 -540 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -500 0 0 {name=p6 lab=VSS}
T {gate switch, as gm_ctrl switches unit B} -500 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -500 -700 0 0 {name=MTN
W=0.42
L=1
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
C {devices/lab_pin.sym} -480 -730 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -520 -700 0 0 {name=l2 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} -480 -670 0 1 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -480 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {carries no current, long for low charge injection} -340 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} -500 -560 0 0 {name=MTP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -520 -560 0 0 {name=l6 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} -480 -590 0 1 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -480 -560 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as MTN} -340 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -500 -420 0 0 {name=MOFF
W=1
L=0.15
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
C {devices/lab_pin.sym} -480 -450 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -520 -420 0 0 {name=l10 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} -480 -390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -420 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {holds the gate at VSS in the low range} -340 -442 0 0 0.2 0.2 {layer=8}
