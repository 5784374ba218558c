v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -700 0 0 {name=p1 lab=INAP}
C {devices/ipin.sym} -800 -660 0 0 {name=p2 lab=INAN}
C {devices/ipin.sym} -800 -620 0 0 {name=p3 lab=INBP}
C {devices/ipin.sym} -800 -580 0 0 {name=p4 lab=INBN}
C {devices/opin.sym} -800 -540 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -800 -500 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -800 -460 0 0 {name=p7 lab=TAILA}
C {devices/ipin.sym} -800 -420 0 0 {name=p8 lab=TAILB}
C {devices/ipin.sym} -800 -380 0 0 {name=p9 lab=SHAREA}
C {devices/ipin.sym} -800 -340 0 0 {name=p10 lab=SHAREB}
C {devices/ipin.sym} -800 -300 0 0 {name=p11 lab=SINKA}
C {devices/ipin.sym} -800 -260 0 0 {name=p12 lab=SINKB}
C {devices/ipin.sym} -800 -220 0 0 {name=p13 lab=VBPC}
C {devices/ipin.sym} -800 -180 0 0 {name=p14 lab=VBNC}
C {devices/ipin.sym} -800 -140 0 0 {name=p15 lab=CMC}
C {devices/iopin.sym} -800 -100 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -800 -60 0 0 {name=p17 lab=VSS}
T {folding sources} -100 -800 0 0 0.4 0.4 {layer=4}
T {CMFB trim} 1500 -800 0 0 0.4 0.4 {layer=4}
T {cascodes} 3300 -800 0 0 0.4 0.4 {layer=4}
T {unit A, tail a+ b-} -100 -200 0 0 0.4 0.4 {layer=4}
T {unit B, tail a+ b-} 700 -200 0 0 0.4 0.4 {layer=4}
T {unit A, tail b+ a-} 1500 -200 0 0 0.4 0.4 {layer=4}
T {unit B, tail b+ a-} 2300 -200 0 0 0.4 0.4 {layer=4}
T {sinks} 3300 -200 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Maap
W=1.5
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INAP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=taa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input device, gm/Id near 9 at the highest setting (IM3)} -100 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mban
W=1.5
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INBN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=taa}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input device, gm/Id near 9 at the highest setting (IM3)} 300 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mtaa
W=5
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 sig_type=std_logic lab=taa}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail, 16 units, 4x the replica tail, Vdsat under 0.12 V,
long L so a high input common mode cannot raise its current} 100 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mabp
W=1.5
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=INAP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l15 sig_type=std_logic lab=tab}
C {devices/lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {unit B input device, as unit A} 700 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mbbn
W=1.5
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=INBN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=tab}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit B input device, as unit A} 1100 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Mtab
W=5
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=tab}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {unit B tail, as unit A} 900 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Mbap
W=1.5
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l25 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 sig_type=std_logic lab=INBP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l27 sig_type=std_logic lab=tba}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {input device, gm/Id near 9 at the highest setting (IM3)} 1500 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=Maan
W=1.5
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l29 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l30 sig_type=std_logic lab=INAN}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l31 sig_type=std_logic lab=tba}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {input device, gm/Id near 9 at the highest setting (IM3)} 1900 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mtba
W=5
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l33 sig_type=std_logic lab=tba}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l34 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {tail, 16 units, 4x the replica tail} 1700 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=Mbbp
W=1.5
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
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l37 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l38 sig_type=std_logic lab=INBP}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l39 sig_type=std_logic lab=tbb}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {unit B input device, as unit A} 2300 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=Mabn
W=1.5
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
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l41 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l42 sig_type=std_logic lab=INAN}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l43 sig_type=std_logic lab=tbb}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {unit B input device, as unit A} 2700 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=Mtbb
W=5
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l45 sig_type=std_logic lab=tbb}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l46 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {unit B tail, as unit A} 2500 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=Msap
W=40
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l50 sig_type=std_logic lab=SHAREA}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l51 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {folding share, 4x the share diode (tail half and tuned sink),
long L for output resistance at the hot corners} -100 -555 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=Msan
W=40
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l54 sig_type=std_logic lab=SHAREA}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l55 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {folding share, 4x the share diode} 300 -555 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=Msbp
W=40
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l58 sig_type=std_logic lab=SHAREB}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l59 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {unit B folding share, as unit A} 700 -555 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=Msbn
W=40
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l62 sig_type=std_logic lab=SHAREB}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l63 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {unit B folding share, as unit A} 1100 -555 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=Mtrp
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
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l66 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l67 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {CMFB trim, 1:1 with the DDA load, L=2 for low gm at its rest current} 1500 -555 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=Mtrn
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
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l70 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l71 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {CMFB trim, 1:1 with the DDA load, L=2 for low gm at its rest current} 1900 -555 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -600 0 0 {name=Mpcp
W=24
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 1 {name=l73 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l74 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=l75 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {PMOS cascode, wide for a low Vsg at the top current,
4x the share diode cascode at equal density} 3300 -555 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -600 0 0 {name=Mpcn
W=24
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3820 -630 0 1 {name=l77 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 3780 -600 0 0 {name=l78 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 3820 -570 0 1 {name=l79 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 3820 -600 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {PMOS cascode, 4x the control cascodes} 3700 -555 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -400 0 0 {name=Mncp
W=2.5
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l81 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l82 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l83 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {NMOS cascode, 8x the sink diode cascode} 3300 -355 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -400 0 0 {name=Mncn
W=2.5
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l85 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l86 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l87 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {NMOS cascode, 8x the sink diode cascode} 3700 -355 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=Mkap
W=2.5
L=8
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
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l89 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l90 sig_type=std_logic lab=SINKA}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {sink, 2.5/8 for gm/Id near 6 at the lowest setting (noise), 4x the sink diode} 3300 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=Mkan
W=2.5
L=8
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
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l93 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l94 sig_type=std_logic lab=SINKA}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {sink, 2.5/8 for gm/Id near 6 at the lowest setting (noise), 4x the sink diode} 3700 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=Mkbp
W=2.5
L=8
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
C {devices/lab_pin.sym} 3420 170 0 1 {name=l97 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l98 sig_type=std_logic lab=SINKB}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {unit B sink, 4x its own diode} 3300 245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=Mkbn
W=2.5
L=8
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
C {devices/lab_pin.sym} 3820 170 0 1 {name=l101 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l102 sig_type=std_logic lab=SINKB}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {unit B sink, 4x its own diode} 3700 245 0 0 0.2 0.2 {layer=8}
