v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tune_dac_unit.sch   one 128-LSB unit of the tuning DAC
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Unit source, output path and feed path} -60 -520 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MSOURCE
W=12.9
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {128 LSB: 12.9/26.4 of an IBIAS copy, 2.69
uA. L=4 as in the copy, so the ratio holds} 120 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MSWITCH
W=2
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
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=CASCODE}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {to OUT while SELB is low. W/L half that of
each feed switch, so DRAIN drops the same on
either path} 120 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MCASCODE
W=35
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=CASCODE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {W/L=17.5 puts CASCODE within 5 mV of FEED at
every corner, so the unit gives the divider
what it gives OUT} 120 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MFEEDA
W=4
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
C {devices/lab_pin.sym} 620 -190 0 1 {name=l13 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l14 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l15 sig_type=std_logic lab=LINK}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {feed path, open while this unit is on OUT.
L=0.35 keeps ff_hot leakage in pA} 720 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MFEEDB
W=4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=LINK}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=PREVB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {feed path, closed while the unit below is on
OUT; same as MFEEDA} 720 -22 0 0 0.2 0.2 {layer=8}
T {Select} 1200 -520 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MNANDP1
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l22 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l23 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {SELB = NAND(T, EN). L=0.5: a 0.15 device
leaks 28 nA/um at ff_hot} 1320 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MNANDP2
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
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l27 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as MNANDP1} 1820 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MNANDN1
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
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l29 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l30 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l31 sig_type=std_logic lab=NAND}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same length as the PMOS} 1320 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNANDN2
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 sig_type=std_logic lab=NAND}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {same as MNANDN1} 1320 -22 0 0 0.2 0.2 {layer=8}
C {devices/ipin.sym} -600 -520 0 0 {name=p1 lab=VBP}
C {devices/ipin.sym} -600 -480 0 0 {name=p2 lab=VBC}
C {devices/opin.sym} -600 -440 0 0 {name=p3 lab=OUT}
C {devices/opin.sym} -600 -400 0 0 {name=p4 lab=FEED}
C {devices/ipin.sym} -600 -360 0 0 {name=p5 lab=T}
C {devices/ipin.sym} -600 -320 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=PREVB}
C {devices/opin.sym} -600 -240 0 0 {name=p8 lab=SELB}
C {devices/iopin.sym} -600 -200 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 -160 0 0 {name=p10 lab=VSS}
