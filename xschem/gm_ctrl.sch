v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -700 0 0 {name=p1 lab=ITUNE}
C {devices/ipin.sym} -800 -660 0 0 {name=p2 lab=IBIAS}
C {devices/ipin.sym} -800 -620 0 0 {name=p3 lab=RANGE}
C {devices/ipin.sym} -800 -580 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -800 -540 0 0 {name=p5 lab=VBPC}
C {devices/ipin.sym} -800 -500 0 0 {name=p6 lab=VBNC}
C {devices/opin.sym} -800 -460 0 0 {name=p7 lab=TAILB}
C {devices/opin.sym} -800 -420 0 0 {name=p8 lab=SHAREA}
C {devices/opin.sym} -800 -380 0 0 {name=p9 lab=SHAREB}
C {devices/opin.sym} -800 -340 0 0 {name=p10 lab=SINKA}
C {devices/opin.sym} -800 -300 0 0 {name=p11 lab=SINKB}
C {devices/iopin.sym} -800 -260 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -800 -220 0 0 {name=p13 lab=VSS}
T {replica half circuit} -100 -600 0 0 0.4 0.4 {layer=4}
T {folding share} 300 -600 0 0 0.4 0.4 {layer=4}
T {tuned sink copy} 700 -600 0 0 0.4 0.4 {layer=4}
T {sink A, tuned part and floor} 1100 -600 0 0 0.4 0.4 {layer=4}
T {floor bias} 1900 -600 0 0 0.4 0.4 {layer=4}
T {sink B, tuned part} 2700 -600 0 0 0.4 0.4 {layer=4}
T {RANGE inverter} 3100 -600 0 0 0.4 0.4 {layer=4}
T {unit B tail switch} 3500 -600 0 0 0.4 0.4 {layer=4}
T {unit B share switch} 3900 -600 0 0 0.4 0.4 {layer=4}
T {unit B sink switch} 4300 -600 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mri
W=1.5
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {replica input, half an input device, gate at VCM} -100 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mrt
W=5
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {replica tail, 4 of the 16 tail units} -100 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Msc
W=5
L=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {share copy, 6 units (tail half and 0.5 tail of tuned sink)} 300 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mscc
W=1
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=SHAREA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cascode at VCM, copies the tail drain voltage} 300 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=Msdc
W=24
L=0.5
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l17 sig_type=std_logic lab=sdm}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l19 sig_type=std_logic lab=SHAREA}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {share diode cascode, matches the folding node} 300 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=Msd
W=40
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l22 sig_type=std_logic lab=SHAREA}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l23 sig_type=std_logic lab=sdm}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {share diode, a quarter of a folding share} 300 -355 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mkc
W=5
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tuned sink copy, 2 units, 0.5 of the replica} 700 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mkcc
W=1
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 sig_type=std_logic lab=kpc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 sig_type=std_logic lab=kc}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {cascode at VCM for the tuned copy} 700 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=Mkpdc
W=5
L=0.5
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
C {devices/lab_pin.sym} 820 -230 0 1 {name=l33 sig_type=std_logic lab=kpdm}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l35 sig_type=std_logic lab=kpc}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {cascode of the tuned copy diode} 700 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=Mkpd
W=8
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
C {devices/lab_pin.sym} 820 -430 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l38 sig_type=std_logic lab=kpc}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l39 sig_type=std_logic lab=kpdm}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {PMOS diode of the tuned copy} 700 -355 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=Mkp
W=8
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
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l42 sig_type=std_logic lab=kpc}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l43 sig_type=std_logic lab=kpm}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {tuned part of sink A, 1:1} 1100 -355 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=Mfp
W=8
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
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l46 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l47 sig_type=std_logic lab=kpm}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {sink A floor, half of IBIAS, 10 uA at the OTA sink} 1500 -355 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=Mkpc
W=5
L=0.5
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
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l49 sig_type=std_logic lab=kpm}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l50 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l51 sig_type=std_logic lab=SINKA}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {cascode of the sink A feed} 1100 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mkdc
W=2.5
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l53 sig_type=std_logic lab=SINKA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l54 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l55 sig_type=std_logic lab=kdm}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {sink A diode cascode, density of the OTA cascode} 1100 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mkd
W=2.5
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l57 sig_type=std_logic lab=kdm}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=SINKA}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {sink A diode, a quarter of an OTA sink} 1100 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mbd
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
C {devices/lab_pin.sym} 2420 170 0 1 {name=l61 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l62 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {IBIAS diode, 5 uA} 2300 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=Mfn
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
C {devices/lab_pin.sym} 2020 170 0 1 {name=l65 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l66 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {floor mirror, 1:1 with IBIAS} 1900 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=Mfd
W=8
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l70 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l71 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {floor PMOS diode, 2 units} 1900 -355 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -400 0 0 {name=Mkpb
W=8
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
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l74 sig_type=std_logic lab=kpc}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l75 sig_type=std_logic lab=kpbm}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {tuned part of sink B, 1:1} 2700 -355 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -200 0 0 {name=Mkpbc
W=5
L=0.5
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
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l77 sig_type=std_logic lab=kpbm}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l78 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l79 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {cascode of the sink B feed} 2700 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=Mkdbc
W=2.5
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
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l81 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l82 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l83 sig_type=std_logic lab=kdbm}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {sink B diode cascode} 2700 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=Mkdb
W=2.5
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
C {devices/lab_pin.sym} 2820 170 0 1 {name=l85 sig_type=std_logic lab=kdbm}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l86 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {sink B diode, a quarter of an OTA sink} 2700 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=Mip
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l90 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l91 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {RANGE inverter} 3100 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=Min
W=0.5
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
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l93 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l94 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {RANGE inverter} 3100 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=Mtgtn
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
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l97 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l98 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l99 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {tail switch, 0.42/1 slows the tail B gate so SHAREB keeps up} 3500 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=Mtgtp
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
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l101 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l102 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l103 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {tail switch, 0.42/1 as the NMOS} 3500 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=Mtoff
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
C {devices/lab_pin.sym} 3620 170 0 1 {name=l105 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l106 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {holds the unit B tail off in the low range} 3500 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -400 0 0 {name=Mka
W=0.42
L=16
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
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l117 sig_type=std_logic lab=SHAREB}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l118 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {keeps the unit B share diode at a fraction of a uA, so
SHAREB rests near its on voltage in the low range} 3900 -355 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=Mtgkn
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
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l121 sig_type=std_logic lab=SINKB}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l122 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l123 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {sink switch, minimum size} 4300 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -200 0 0 {name=Mtgkp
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4420 -230 0 1 {name=l125 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l126 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 4420 -170 0 1 {name=l127 sig_type=std_logic lab=SINKB}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {sink switch, minimum size} 4300 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=Mkoff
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
C {devices/lab_pin.sym} 4420 170 0 1 {name=l129 sig_type=std_logic lab=SINKB}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l130 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 4420 230 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 200 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {holds the unit B sink off in the low range} 4300 245 0 0 0.2 0.2 {layer=8}
T {unit B share diode} 5100 -800 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 5200 200 0 0 {name=Mscb
W=5
L=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5220 170 0 1 {name=l901 sig_type=std_logic lab=scb}
C {devices/lab_pin.sym} 5180 200 0 0 {name=l902 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 5220 230 0 1 {name=l903 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 200 0 1 {name=l904 sig_type=std_logic lab=VSS}
T {unit B share copy, on only with the unit B tail gate} 5100 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 0 0 0 {name=Msccb
W=1
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=l905 sig_type=std_logic lab=SHAREB}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l906 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 5220 30 0 1 {name=l907 sig_type=std_logic lab=scb}
C {devices/lab_pin.sym} 5220 0 0 1 {name=l908 sig_type=std_logic lab=VSS}
T {cascode at VCM, as for unit A} 5100 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -200 0 0 {name=Msdcb
W=24
L=0.5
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
C {devices/lab_pin.sym} 5220 -230 0 1 {name=l909 sig_type=std_logic lab=sdmb}
C {devices/lab_pin.sym} 5180 -200 0 0 {name=l910 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 5220 -170 0 1 {name=l911 sig_type=std_logic lab=SHAREB}
C {devices/lab_pin.sym} 5220 -200 0 1 {name=l912 sig_type=std_logic lab=VDD}
T {share diode cascode, matches the folding node} 5100 -155 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -400 0 0 {name=Msdb
W=40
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
C {devices/lab_pin.sym} 5220 -430 0 1 {name=l913 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5180 -400 0 0 {name=l914 sig_type=std_logic lab=SHAREB}
C {devices/lab_pin.sym} 5220 -370 0 1 {name=l915 sig_type=std_logic lab=sdmb}
C {devices/lab_pin.sym} 5220 -400 0 1 {name=l916 sig_type=std_logic lab=VDD}
T {unit B share diode, its own so that switching
unit B shares no charge with SHAREA} 5100 -355 0 0 0.2 0.2 {layer=8}
