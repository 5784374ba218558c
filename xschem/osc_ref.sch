v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -700 0 0 {name=p1 lab=VBP}
C {devices/opin.sym} -900 -660 0 0 {name=p2 lab=R1L}
C {devices/opin.sym} -900 -620 0 0 {name=p3 lab=R1T}
C {devices/opin.sym} -900 -580 0 0 {name=p4 lab=R1H}
C {devices/opin.sym} -900 -540 0 0 {name=p5 lab=R2}
C {devices/iopin.sym} -900 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -900 -460 0 0 {name=p7 lab=VSS}
T {emitters at equal current} -500 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} -500 -700 0 0 {name=MI1
W=4.36
L=2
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
C {devices/lab_pin.sym} -480 -670 0 1 {name=l1 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} -520 -700 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -480 -730 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {3.3 uA copy of IBIAS} -340 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} -500 -560 0 0 {name=MI2
W=4.36
L=2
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
C {devices/lab_pin.sym} -480 -530 0 1 {name=l5 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} -520 -560 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -480 -590 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -560 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as MI1} -340 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} -500 -420 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -390 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 -420 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -450 0 1 {name=l11 sig_type=std_logic lab=E1}
T {unit} -340 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} -500 -280 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 -280 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -310 0 1 {name=l14 sig_type=std_logic lab=E2}
T {eight units, 1:8 area} -340 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} -500 -140 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -110 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 -140 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l17 sig_type=std_logic lab=E2}
T {unit} -340 -162 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} -500 0 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l20 sig_type=std_logic lab=E2}
T {unit} -340 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} -500 140 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 170 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 140 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 110 0 1 {name=l23 sig_type=std_logic lab=E2}
T {unit} -340 118 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} -500 280 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 310 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 280 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 250 0 1 {name=l26 sig_type=std_logic lab=E2}
T {unit} -340 258 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} -500 420 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 450 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 420 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 390 0 1 {name=l29 sig_type=std_logic lab=E2}
T {unit} -340 398 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} -500 560 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 590 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 560 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 530 0 1 {name=l32 sig_type=std_logic lab=E2}
T {unit} -340 538 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} -500 700 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 730 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 700 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 670 0 1 {name=l35 sig_type=std_logic lab=E2}
T {unit} -340 678 0 0 0.2 0.2 {layer=8}
T {dividers: k1 Vbe1 - k2 Vbe2 is flat in temperature} 800 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 800 -700 0 0 {name=R1A
W=0.69
L=1106.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l36 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l37 sig_type=std_logic lab=F1H}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {top of the Vbe1 divider, 600 kohm in all} 960 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 800 -560 0 0 {name=R1B
W=0.69
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l39 sig_type=std_logic lab=F1H}
C {devices/lab_pin.sym} 800 -530 0 0 {name=l40 sig_type=std_logic lab=F1T}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {window top tap, +1.4 mV} 960 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 800 -420 0 0 {name=R1C
W=0.69
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -450 0 0 {name=l42 sig_type=std_logic lab=F1T}
C {devices/lab_pin.sym} 800 -390 0 0 {name=l43 sig_type=std_logic lab=F1L}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {window bottom tap, -1.4 mV} 960 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 800 -280 0 0 {name=R1D
W=0.69
L=173.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -310 0 0 {name=l45 sig_type=std_logic lab=F1L}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {sets 15.7 mV at the target tap} 960 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 800 -140 0 0 {name=R2A
W=0.69
L=1125
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l48 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 800 -110 0 0 {name=l49 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {top of the Vbe2 divider} 960 -162 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R2B
W=0.69
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l51 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {sets the PTAT share} 960 -22 0 0 0.2 0.2 {layer=8}
T {level shift to the preamplifier inputs} 2100 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=MF1
W=2
L=2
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
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l55 sig_type=std_logic lab=F1L}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l56 sig_type=std_logic lab=R1L}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l57 sig_type=std_logic lab=R1L}
T {follower, body on its source, so its gain is 1} 2260 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -560 0 0 {name=MF2
W=2
L=2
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
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -560 0 0 {name=l59 sig_type=std_logic lab=F1T}
C {devices/lab_pin.sym} 2120 -590 0 1 {name=l60 sig_type=std_logic lab=R1T}
C {devices/lab_pin.sym} 2120 -560 0 1 {name=l61 sig_type=std_logic lab=R1T}
T {same as MF1} 2260 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -420 0 0 {name=MF3
W=2
L=2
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
C {devices/lab_pin.sym} 2120 -390 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -420 0 0 {name=l63 sig_type=std_logic lab=F1H}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l64 sig_type=std_logic lab=R1H}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l65 sig_type=std_logic lab=R1H}
T {same as MF1} 2260 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -280 0 0 {name=MF4
W=2
L=2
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
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -280 0 0 {name=l67 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 2120 -310 0 1 {name=l68 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l69 sig_type=std_logic lab=R2}
T {same as MF1} 2260 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -140 0 0 {name=MS1
W=0.44
L=2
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
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l70 sig_type=std_logic lab=R1L}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -140 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {0.3 uA} 2260 -162 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MS2
W=0.44
L=2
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
C {devices/lab_pin.sym} 2120 30 0 1 {name=l74 sig_type=std_logic lab=R1T}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l75 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {same as MS1} 2260 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2100 140 0 0 {name=MS3
W=0.44
L=2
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
C {devices/lab_pin.sym} 2120 170 0 1 {name=l78 sig_type=std_logic lab=R1H}
C {devices/lab_pin.sym} 2080 140 0 0 {name=l79 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {same as MS1} 2260 118 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2100 280 0 0 {name=MS4
W=0.44
L=2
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
C {devices/lab_pin.sym} 2120 310 0 1 {name=l82 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l83 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {same as MS1} 2260 258 0 0 0.2 0.2 {layer=8}
