v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -700 0 0 {name=p1 lab=SAP}
C {devices/ipin.sym} -900 -660 0 0 {name=p2 lab=SAN}
C {devices/ipin.sym} -900 -620 0 0 {name=p3 lab=SBP}
C {devices/ipin.sym} -900 -580 0 0 {name=p4 lab=SBN}
C {devices/ipin.sym} -900 -540 0 0 {name=p5 lab=RP}
C {devices/ipin.sym} -900 -500 0 0 {name=p6 lab=RN}
C {devices/opin.sym} -900 -460 0 0 {name=p7 lab=P}
C {devices/opin.sym} -900 -420 0 0 {name=p8 lab=Q}
C {devices/ipin.sym} -900 -380 0 0 {name=p9 lab=G}
C {devices/iopin.sym} -900 -340 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -900 -300 0 0 {name=p11 lab=VSS}
T {squarers: both nodes against two on the reference} -500 -800 0 0 0.4 0.4 {layer=4}
C {osc_sq.sym} -500 -700 0 0 {name=XSA}
C {devices/lab_pin.sym} -640 -700 0 0 {name=l1 sig_type=std_logic lab=SAP}
C {devices/lab_pin.sym} -640 -680 0 0 {name=l2 sig_type=std_logic lab=SAN}
C {devices/lab_pin.sym} -360 -700 0 1 {name=l3 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -360 -680 0 1 {name=l4 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -640 -660 0 0 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -640 -640 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {node A} -320 -722 0 0 0.2 0.2 {layer=8}
C {osc_sq.sym} -500 -500 0 0 {name=XSB}
C {devices/lab_pin.sym} -640 -500 0 0 {name=l7 sig_type=std_logic lab=SBP}
C {devices/lab_pin.sym} -640 -480 0 0 {name=l8 sig_type=std_logic lab=SBN}
C {devices/lab_pin.sym} -360 -500 0 1 {name=l9 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -360 -480 0 1 {name=l10 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -640 -460 0 0 {name=l11 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -640 -440 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {node B, in quadrature, so P holds no ripple} -320 -522 0 0 0.2 0.2 {layer=8}
C {osc_sq.sym} -500 -300 0 0 {name=XR1}
C {devices/lab_pin.sym} -640 -300 0 0 {name=l13 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} -640 -280 0 0 {name=l14 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} -360 -300 0 1 {name=l15 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -360 -280 0 1 {name=l16 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -640 -260 0 0 {name=l17 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -640 -240 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {reference, outputs crossed} -320 -322 0 0 0.2 0.2 {layer=8}
C {osc_sq.sym} -500 -100 0 0 {name=XR2}
C {devices/lab_pin.sym} -640 -100 0 0 {name=l19 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} -640 -80 0 0 {name=l20 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} -360 -100 0 1 {name=l21 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -360 -80 0 1 {name=l22 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -640 -60 0 0 {name=l23 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -640 -40 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {second copy: repeated, not widened, because width moves Vt} -320 -122 0 0 0.2 0.2 {layer=8}
T {load} 800 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -700 0 0 {name=MQ
W=2
L=4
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
C {devices/lab_pin.sym} 820 -670 0 1 {name=l25 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l26 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {long, so the mirror error stays under 1 nA} 960 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -560 0 0 {name=MP
W=2
L=4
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
C {devices/lab_pin.sym} 820 -530 0 1 {name=l29 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l30 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {same as MQ} 960 -582 0 0 0.2 0.2 {layer=8}
