v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tuning and range control} -120 -120 0 0 0.4 0.4 {layer=4}
T {transconductor} 480 -120 0 0 0.4 0.4 {layer=4}
T {common-mode sense} 1080 -120 0 0 0.4 0.4 {layer=4}
C {gm_ota.sym} 600 0 0 0 {name=X1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l1 sig_type=std_logic lab=INAP}
C {devices/lab_pin.sym} 460 20 0 0 {name=l2 sig_type=std_logic lab=INAN}
C {devices/lab_pin.sym} 460 40 0 0 {name=l3 sig_type=std_logic lab=INBP}
C {devices/lab_pin.sym} 460 60 0 0 {name=l4 sig_type=std_logic lab=INBN}
C {devices/lab_pin.sym} 740 0 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 740 20 0 1 {name=l6 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 460 100 0 0 {name=l7 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 460 120 0 0 {name=l8 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 460 140 0 0 {name=l9 sig_type=std_logic lab=sharea}
C {devices/lab_pin.sym} 460 160 0 0 {name=l10 sig_type=std_logic lab=shareb}
C {devices/lab_pin.sym} 460 180 0 0 {name=l11 sig_type=std_logic lab=sinka}
C {devices/lab_pin.sym} 460 200 0 0 {name=l12 sig_type=std_logic lab=sinkb}
C {devices/lab_pin.sym} 460 240 0 0 {name=l13 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 460 260 0 0 {name=l14 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 460 280 0 0 {name=l15 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 460 320 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 340 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {unit A tail gates sit on ITUNE} 480 380 0 0 0.2 0.2 {layer=8}
C {cmfb_dda.sym} 1200 0 0 0 {name=X2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l20 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l21 sig_type=std_logic lab=CMO}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {CMO is tied to CMC outside the cell} 1080 180 0 0 0.2 0.2 {layer=8}
C {gm_ctrl.sym} 0 0 0 0 {name=X3}
C {devices/lab_pin.sym} -140 0 0 0 {name=l25 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} -140 20 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -140 40 0 0 {name=l27 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} -140 60 0 0 {name=l28 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -140 80 0 0 {name=l29 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -140 100 0 0 {name=l30 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 140 0 0 1 {name=l31 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 140 20 0 1 {name=l32 sig_type=std_logic lab=sharea}
C {devices/lab_pin.sym} 140 40 0 1 {name=l33 sig_type=std_logic lab=shareb}
C {devices/lab_pin.sym} 140 60 0 1 {name=l34 sig_type=std_logic lab=sinka}
C {devices/lab_pin.sym} 140 80 0 1 {name=l35 sig_type=std_logic lab=sinkb}
C {devices/lab_pin.sym} -140 140 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 160 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {replica branch and unit B switches} -120 200 0 0 0.2 0.2 {layer=8}
T {power-down} 1680 -120 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPDI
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lpd1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lpd2 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lpd3 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lpd4 sig_type=std_logic lab=VDD}
T {local PD inverter} 1700 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=MNDI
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
C {devices/lab_pin.sym} 1820 110 0 1 {name=lpd5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1780 140 0 0 {name=lpd6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1820 170 0 1 {name=lpd7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 140 0 1 {name=lpd8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 140 0 0 {name=MZOP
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
C {devices/lab_pin.sym} 2120 110 0 1 {name=lpd9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2080 140 0 0 {name=lpd10 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2120 170 0 1 {name=lpd11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 140 0 1 {name=lpd12 sig_type=std_logic lab=VSS}
T {output shunts, about 1 fF each} 2000 185 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2400 140 0 0 {name=MZON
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
C {devices/lab_pin.sym} 2420 110 0 1 {name=lpd13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2380 140 0 0 {name=lpd14 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2420 170 0 1 {name=lpd15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 140 0 1 {name=lpd16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 140 0 0 {name=MZIT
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
C {devices/lab_pin.sym} 2720 110 0 1 {name=lpd17 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 2680 140 0 0 {name=lpd18 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2720 170 0 1 {name=lpd19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 140 0 1 {name=lpd20 sig_type=std_logic lab=VSS}
T {tuning diode off} 2600 185 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3000 140 0 0 {name=MZIB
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
C {devices/lab_pin.sym} 3020 110 0 1 {name=lpd21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2980 140 0 0 {name=lpd22 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3020 170 0 1 {name=lpd23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 140 0 1 {name=lpd24 sig_type=std_logic lab=VSS}
T {CMFB and floor bias off} 2900 185 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MZSA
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=lpd25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=lpd26 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=lpd27 sig_type=std_logic lab=sharea}
C {devices/lab_pin.sym} 2120 0 0 1 {name=lpd28 sig_type=std_logic lab=VDD}
T {folding shares off} 2000 45 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MZSB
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=lpd29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=lpd30 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2420 30 0 1 {name=lpd31 sig_type=std_logic lab=shareb}
C {devices/lab_pin.sym} 2420 0 0 1 {name=lpd32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MZCM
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=lpd33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=lpd34 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2720 30 0 1 {name=lpd35 sig_type=std_logic lab=CMO}
C {devices/lab_pin.sym} 2720 0 0 1 {name=lpd36 sig_type=std_logic lab=VDD}
T {CMFB trim off} 2600 45 0 0 0.2 0.2 {layer=8}
C {devices/ipin.sym} -800 -700 0 0 {name=p1 lab=INAP}
C {devices/ipin.sym} -800 -660 0 0 {name=p2 lab=INAN}
C {devices/ipin.sym} -800 -620 0 0 {name=p3 lab=INBP}
C {devices/ipin.sym} -800 -580 0 0 {name=p4 lab=INBN}
C {devices/opin.sym} -800 -540 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -800 -500 0 0 {name=p6 lab=OUTN}
C {devices/opin.sym} -800 -460 0 0 {name=p7 lab=CMO}
C {devices/ipin.sym} -800 -420 0 0 {name=p8 lab=CMC}
C {devices/ipin.sym} -800 -380 0 0 {name=p9 lab=ITUNE}
C {devices/ipin.sym} -800 -340 0 0 {name=p10 lab=IBIAS}
C {devices/ipin.sym} -800 -300 0 0 {name=p11 lab=RANGE}
C {devices/ipin.sym} -800 -260 0 0 {name=p12 lab=PD}
C {devices/ipin.sym} -800 -220 0 0 {name=p13 lab=VCM}
C {devices/ipin.sym} -800 -180 0 0 {name=p14 lab=VBPC}
C {devices/ipin.sym} -800 -140 0 0 {name=p15 lab=VBNC}
C {devices/iopin.sym} -800 -100 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -800 -60 0 0 {name=p17 lab=VSS}
