v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -700 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -900 -660 0 0 {name=p2 lab=N}
C {devices/ipin.sym} -900 -620 0 0 {name=p3 lab=IT}
C {devices/ipin.sym} -900 -580 0 0 {name=p4 lab=ITB}
C {devices/ipin.sym} -900 -540 0 0 {name=p5 lab=ND}
C {devices/ipin.sym} -900 -500 0 0 {name=p6 lab=NDB}
C {devices/ipin.sym} -900 -460 0 0 {name=p7 lab=NL}
C {devices/ipin.sym} -900 -420 0 0 {name=p8 lab=NLB}
C {devices/iopin.sym} -900 -380 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -900 -340 0 0 {name=p10 lab=VSS}
T {fixed loss, 0.05 Gm} -500 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -700 0 0 {name=ML1
W=0.42
L=1.4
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
C {devices/lab_pin.sym} -480 -730 0 1 {name=l1 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -520 -700 0 0 {name=l2 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -480 -670 0 1 {name=l3 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} -480 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode-wired pair at the input pairs current density} -340 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -560 0 0 {name=ML2
W=0.42
L=1.4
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
C {devices/lab_pin.sym} -480 -590 0 1 {name=l5 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -520 -560 0 0 {name=l6 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l7 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} -480 -560 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same as ML1} -340 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -500 -420 0 0 {name=MLT
W=4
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
C {devices/lab_pin.sym} -480 -450 0 1 {name=l9 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} -520 -420 0 0 {name=l10 sig_type=std_logic lab=IT}
C {devices/lab_pin.sym} -480 -390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -420 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {ITUNE/20: 0.05 Gm with ML1, ML2} -340 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -280 0 0 {name=ML3
W=0.42
L=1.4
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
C {devices/lab_pin.sym} -480 -310 0 1 {name=l13 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -520 -280 0 0 {name=l14 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l15 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {second pair for unit B} -340 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -140 0 0 {name=ML4
W=0.42
L=1.4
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
C {devices/lab_pin.sym} -480 -170 0 1 {name=l17 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -520 -140 0 0 {name=l18 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -480 -110 0 1 {name=l19 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} -480 -140 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as ML3} -340 -162 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MLTB
W=4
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
C {devices/lab_pin.sym} -480 -30 0 1 {name=l21 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} -520 0 0 0 {name=l22 sig_type=std_logic lab=ITB}
C {devices/lab_pin.sym} -480 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {on in the high range only} -340 -22 0 0 0.2 0.2 {layer=8}
T {negative conductance on the steered share} 800 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -700 0 0 {name=MN1
W=0.42
L=1.1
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
C {devices/lab_pin.sym} 820 -730 0 1 {name=l25 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l26 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l27 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {cross pair, input density at f = 0.8} 960 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -560 0 0 {name=MN2
W=0.42
L=1.1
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
C {devices/lab_pin.sym} 820 -590 0 1 {name=l29 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l30 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l31 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same as MN1} 960 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 -420 0 0 {name=MNT
W=5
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
C {devices/lab_pin.sym} 820 -450 0 1 {name=l33 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l34 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {one ITUNE/16 unit times f} 960 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -280 0 0 {name=MN3
W=0.42
L=1.1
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
C {devices/lab_pin.sym} 820 -310 0 1 {name=l37 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l38 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l39 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {second pair for unit B} 960 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -140 0 0 {name=MN4
W=0.42
L=1.1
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
C {devices/lab_pin.sym} 820 -170 0 1 {name=l41 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l42 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l43 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {same as MN3} 960 -162 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNTB
W=5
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l45 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l46 sig_type=std_logic lab=NDB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {on in the high range only} 960 -22 0 0 0.2 0.2 {layer=8}
T {variable loss on the rest of the share} 2100 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -700 0 0 {name=MV1
W=0.42
L=1.1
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
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l49 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l50 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l51 sig_type=std_logic lab=SV}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {diode-wired twin of MN1, MN2} 2260 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -560 0 0 {name=MV2
W=0.42
L=1.1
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
C {devices/lab_pin.sym} 2120 -590 0 1 {name=l53 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 2080 -560 0 0 {name=l54 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l55 sig_type=std_logic lab=SV}
C {devices/lab_pin.sym} 2120 -560 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {same as MV1} 2260 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -420 0 0 {name=MVT
W=5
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
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l57 sig_type=std_logic lab=SV}
C {devices/lab_pin.sym} 2080 -420 0 0 {name=l58 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 2120 -390 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {one unit times 1 - f} 2260 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -280 0 0 {name=MV3
W=0.42
L=1.1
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
C {devices/lab_pin.sym} 2120 -310 0 1 {name=l61 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2080 -280 0 0 {name=l62 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l63 sig_type=std_logic lab=SVB}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {second pair for unit B} 2260 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -140 0 0 {name=MV4
W=0.42
L=1.1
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
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l65 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l66 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l67 sig_type=std_logic lab=SVB}
C {devices/lab_pin.sym} 2120 -140 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {same as MV3} 2260 -162 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MVTB
W=5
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
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l69 sig_type=std_logic lab=SVB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l70 sig_type=std_logic lab=NLB}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {on in the high range only} 2260 -22 0 0 0.2 0.2 {layer=8}
T {supply of the pairs DC current, which steering leaves constant} 3400 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -700 0 0 {name=MS
W=3.5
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
C {devices/lab_pin.sym} 3420 -730 0 1 {name=l73 sig_type=std_logic lab=SS}
C {devices/lab_pin.sym} 3380 -700 0 0 {name=l74 sig_type=std_logic lab=IT}
C {devices/lab_pin.sym} 3420 -670 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 -700 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {half the 0.0875 ITUNE each side draws} 3560 -722 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -560 0 0 {name=MSB
W=3.5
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
C {devices/lab_pin.sym} 3420 -590 0 1 {name=l77 sig_type=std_logic lab=SS}
C {devices/lab_pin.sym} 3380 -560 0 0 {name=l78 sig_type=std_logic lab=ITB}
C {devices/lab_pin.sym} 3420 -530 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 -560 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {the same for unit B} 3560 -582 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -420 0 0 {name=MSD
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
C {devices/lab_pin.sym} 3420 -390 0 1 {name=l81 sig_type=std_logic lab=SS}
C {devices/lab_pin.sym} 3380 -420 0 0 {name=l82 sig_type=std_logic lab=SS}
C {devices/lab_pin.sym} 3420 -450 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -420 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {diode of the supply mirror} 3560 -442 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -280 0 0 {name=MSP
W=4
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
C {devices/lab_pin.sym} 3420 -250 0 1 {name=l85 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 3380 -280 0 0 {name=l86 sig_type=std_logic lab=SS}
C {devices/lab_pin.sym} 3420 -310 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -280 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {twice the diode, so the CMFB trim stays centred} 3560 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -140 0 0 {name=MSN
W=4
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
C {devices/lab_pin.sym} 3420 -110 0 1 {name=l89 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 3380 -140 0 0 {name=l90 sig_type=std_logic lab=SS}
C {devices/lab_pin.sym} 3420 -170 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -140 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {same as MSP} 3560 -162 0 0 0.2 0.2 {layer=8}
