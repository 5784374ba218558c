v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -700 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -800 -660 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -800 -620 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -800 -580 0 0 {name=p4 lab=CMO}
C {devices/ipin.sym} -800 -540 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -800 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -800 -460 0 0 {name=p7 lab=VSS}
T {diode loads} -100 -500 0 0 0.4 0.4 {layer=4}
T {OUTP pair} -100 -150 0 0 0.4 0.4 {layer=4}
T {OUTN pair} 700 -150 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Md1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {sense device, lvt for the VCM input range} -100 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Md2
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=CMO}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {reference device at VCM, output side} 300 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Md3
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {sense device, lvt for the VCM input range} 700 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Md4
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=CMO}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {reference device at VCM, output side} 1100 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mt1
W=2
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l17 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {DDA tail, 2 units of the IBIAS diode, 10 uA} 100 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Mt2
W=2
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {DDA tail, 2 units of the IBIAS diode, 10 uA} 900 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Mla
W=10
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l26 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l27 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {diode load of the sense side} -100 -255 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=Mlb
W=10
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l30 sig_type=std_logic lab=CMO}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l31 sig_type=std_logic lab=CMO}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {diode load, sets CMO for the trim mirror} 300 -255 0 0 0.2 0.2 {layer=8}
