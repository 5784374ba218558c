v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tune_cmp.sch   comparator with hysteresis, master clock MCLK
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Bias and enable} -60 -520 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MBIAS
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode, as the receiving end in the Gm
cell: 5.5 uA} 120 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MBIASON
W=0.42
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
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {passes the bias gate while EN is high} 120 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBIASOFF
W=0.42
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {holds the tails off while EN is low; IB may
still flow in} 120 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MTAIL
W=2
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l14 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {preamp tail, 4 units of MBIAS: 22 uA. mult=4
keeps the ratio free of width terms} 620 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=MHYST
W=0.42
L=8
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
C {devices/lab_pin.sym} 520 -190 0 1 {name=l17 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l18 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {hysteresis current, 0.3 uA, 1.3 % of the
tail: 2.4 to 3.3 mV wide over the corners} 620 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MENP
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 30 0 1 {name=l23 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {EN inverter, L=0.5 for leakage} 620 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 0 {name=MENN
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 110 0 1 {name=l25 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 480 140 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 170 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 140 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {same length as MENP} 620 118 0 0 0.2 0.2 {layer=8}
T {Preamplifier and hysteresis} 1100 -520 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -160 0 0 {name=MPAIRN
W=12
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
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l29 sig_type=std_logic lab=SIDEN}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l30 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {input pair in weak inversion; lvt keeps the
tail in saturation at 0.85 V common mode. 40
fF on a master node (1.1 % of its 3.6 pF)
against a random offset of about 4.6 mV (one
sigma)} 1220 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -160 0 0 {name=MPAIRP
W=12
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
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l33 sig_type=std_logic lab=SIDEP}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {same as MPAIRN} 1720 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=MLOADN
W=12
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
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l38 sig_type=std_logic lab=SIDEN}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l39 sig_type=std_logic lab=SIDEN}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {diode load, lvt: leaves 0.1 V across the
pair at 1.3 V common mode and 1.62 V. L=2
for matching} 1220 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MLOADP
W=12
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
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l42 sig_type=std_logic lab=SIDEP}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l43 sig_type=std_logic lab=SIDEP}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {same as MLOADN} 1720 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MHYSTN
W=0.42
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l45 sig_type=std_logic lab=SIDEN}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l46 sig_type=std_logic lab=DECIDEB}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l47 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {steers the hysteresis current to the side
that holds the decision} 1220 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MHYSTP
W=0.42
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l49 sig_type=std_logic lab=SIDEP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l50 sig_type=std_logic lab=DECIDE}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l51 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {same as MHYSTN} 1720 -22 0 0 0.2 0.2 {layer=8}
T {Second stage} 2200 -520 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -300 0 0 {name=MCOPYN
W=12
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
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l54 sig_type=std_logic lab=SIDEN}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l55 sig_type=std_logic lab=COPYN}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {copy of MLOADN, 1:1} 2320 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -300 0 0 {name=MCOPYP
W=12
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
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l58 sig_type=std_logic lab=SIDEP}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l59 sig_type=std_logic lab=COPYP}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {copy of MLOADP, 1:1} 2820 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -160 0 0 {name=MCUTN
W=1
L=0.35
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
C {devices/lab_pin.sym} 2220 -190 0 1 {name=l61 sig_type=std_logic lab=COPYN}
C {devices/lab_pin.sym} 2180 -160 0 0 {name=l62 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l63 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 2220 -160 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {opens while EN is low: the lvt copy leaks 60
nA at ff_hot with its gate at VDD} 2320 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -160 0 0 {name=MCUTP
W=1
L=0.35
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
C {devices/lab_pin.sym} 2720 -190 0 1 {name=l65 sig_type=std_logic lab=COPYP}
C {devices/lab_pin.sym} 2680 -160 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l67 sig_type=std_logic lab=STAGE}
C {devices/lab_pin.sym} 2720 -160 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {same as MCUTN} 2820 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MMIRROR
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
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l69 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l70 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {mirror of the INN side. L=2 keeps the
systematic offset under 0.4 mV; longer adds
a pole that skews the duty at 26 MHz} 2320 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MSINK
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l73 sig_type=std_logic lab=STAGE}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l74 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {sinks the INN side against the INP copy, so
STAGE swings near the rails} 2820 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2700 140 0 0 {name=MSTAGEOFF
W=0.42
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
C {devices/lab_pin.sym} 2720 110 0 1 {name=l77 sig_type=std_logic lab=STAGE}
C {devices/lab_pin.sym} 2680 140 0 0 {name=l78 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {holds STAGE low while EN is low, so no gate
is left floating} 2820 118 0 0 0.2 0.2 {layer=8}
T {Output} 3300 -520 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=MINV1P
W=1.68
L=0.35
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
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l82 sig_type=std_logic lab=STAGE}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l83 sig_type=std_logic lab=DECIDEB}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {L=0.35 on every PMOS that can sit off: a
0.15 device leaks 28 nA/um at ff_hot} 3420 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -160 0 0 {name=MINV1N
W=0.42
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
C {devices/lab_pin.sym} 3320 -190 0 1 {name=l85 sig_type=std_logic lab=DECIDEB}
C {devices/lab_pin.sym} 3280 -160 0 0 {name=l86 sig_type=std_logic lab=STAGE}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 -160 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {first inverter} 3420 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -300 0 0 {name=MINV2P
W=1.68
L=0.35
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
C {devices/lab_pin.sym} 3820 -330 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l90 sig_type=std_logic lab=DECIDEB}
C {devices/lab_pin.sym} 3820 -270 0 1 {name=l91 sig_type=std_logic lab=DECIDE}
C {devices/lab_pin.sym} 3820 -300 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {second inverter} 3920 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -160 0 0 {name=MINV2N
W=0.42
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
C {devices/lab_pin.sym} 3820 -190 0 1 {name=l93 sig_type=std_logic lab=DECIDE}
C {devices/lab_pin.sym} 3780 -160 0 0 {name=l94 sig_type=std_logic lab=DECIDEB}
C {devices/lab_pin.sym} 3820 -130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -160 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {same as MINV1N} 3920 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -300 0 0 {name=MINV3P
W=3.36
L=0.35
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
C {devices/lab_pin.sym} 4320 -330 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4280 -300 0 0 {name=l98 sig_type=std_logic lab=DECIDE}
C {devices/lab_pin.sym} 4320 -270 0 1 {name=l99 sig_type=std_logic lab=DRIVE}
C {devices/lab_pin.sym} 4320 -300 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {twice the second, drives the output gate} 4420 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -160 0 0 {name=MINV3N
W=0.84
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
C {devices/lab_pin.sym} 4320 -190 0 1 {name=l101 sig_type=std_logic lab=DRIVE}
C {devices/lab_pin.sym} 4280 -160 0 0 {name=l102 sig_type=std_logic lab=DECIDE}
C {devices/lab_pin.sym} 4320 -130 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4320 -160 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {twice MINV2N} 4420 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=MOUTPE
W=6
L=0.35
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
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l106 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l107 sig_type=std_logic lab=OUTTOP}
C {devices/lab_pin.sym} 4820 -300 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {OUT = NOR(DRIVE, ENB): low while EN is low.
Stacked PMOS wide for a 0.1 ns edge into
inv_1} 4920 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -160 0 0 {name=MOUTPD
W=3
L=0.15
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
C {devices/lab_pin.sym} 4820 -190 0 1 {name=l109 sig_type=std_logic lab=OUTTOP}
C {devices/lab_pin.sym} 4780 -160 0 0 {name=l110 sig_type=std_logic lab=DRIVE}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l111 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4820 -160 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {MOUTPE opens the stack while EN is low, so
this one keeps L=0.15} 4920 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MOUTND
W=0.84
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
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l113 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l114 sig_type=std_logic lab=DRIVE}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {pull-down of the NOR} 4920 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4800 140 0 0 {name=MOUTNE
W=0.84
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
C {devices/lab_pin.sym} 4820 110 0 1 {name=l117 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4780 140 0 0 {name=l118 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 140 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {same as MOUTND} 4920 118 0 0 0.2 0.2 {layer=8}
T {OUT is high while INP is above INN. DECIDE and DECIDEB steer the hysteresis current into the side
that holds the decision, so the input must pull 0.3 uA back before OUT changes: the width is 2 x 0.3 uA / gm
of one input device, proportional to absolute temperature and nearly free of process.
EN low: tails, hysteresis and second stage off, STAGE and OUT low. Only leakage flows, about 0.1 nA at ff_hot.} 1100 300 0 0 0.25 0.25 {layer=8}
C {devices/ipin.sym} -600 -520 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -480 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -600 -440 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -600 -400 0 0 {name=p4 lab=IB}
C {devices/ipin.sym} -600 -360 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} -600 -320 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=VSS}
