v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=V1P}
C {devices/iopin.sym} -600 -660 0 0 {name=p2 lab=V1N}
C {devices/iopin.sym} -600 -620 0 0 {name=p3 lab=I2P}
C {devices/iopin.sym} -600 -580 0 0 {name=p4 lab=I2N}
C {devices/iopin.sym} -600 -540 0 0 {name=p5 lab=V3P}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=V3N}
C {devices/iopin.sym} -600 -460 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -600 -420 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -600 -380 0 0 {name=p9 lab=INP}
C {devices/ipin.sym} -600 -340 0 0 {name=p10 lab=INN}
C {devices/opin.sym} -600 -300 0 0 {name=p11 lab=VCMI}
C {devices/iopin.sym} -600 -260 0 0 {name=p12 lab=VSS}
C {devices/ipin.sym} -600 -220 0 0 {name=p13 lab=ISE}
T {unit MIM 14.25 x 14.25 um, 414.7 fF: C2 is two units a side, one in each plate orientation} -40 -800 0 0 0.4 0.4 {layer=4}
T {grounded pairs: units and one remainder unit a side, bottom plate on a triode NMOS to VSS} -40 -750 0 0 0.3 0.3 {layer=4}
T {C1 = 1.099: 3.957 pF a side} -40 -700 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 -640 0 0 {name=ME1p
W=49.52
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l1001 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l1002 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l1003 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l1004 sig_type=std_logic lab=VSS}
T {C1: 45 um per 3.6 pF, scaled by 3.957 pF} 140 -662 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -640 0 0 {name=C1p model=cap_mim_m3_1 W=14.25 L=14.25 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l3 sig_type=std_logic lab=V1P}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l4 sig_type=std_logic lab=b1p}
T {9 units of the 14.25 um unit} 560 -662 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -480 0 0 {name=C1pr model=cap_mim_m3_1 W=14.25 L=7.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l5 sig_type=std_logic lab=V1P}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l6 sig_type=std_logic lab=b1p}
T {remainder, 224.4 fF} 560 -502 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -640 0 0 {name=ME1n
W=49.52
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l1005 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1080 -640 0 0 {name=l1006 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} 1120 -640 0 1 {name=l1007 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -610 0 1 {name=l1008 sig_type=std_logic lab=VSS}
T {C1: 45 um per 3.6 pF, scaled by 3.957 pF} 1240 -662 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -640 0 0 {name=C1n model=cap_mim_m3_1 W=14.25 L=14.25 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l9 sig_type=std_logic lab=V1N}
C {devices/lab_pin.sym} 1520 -610 0 1 {name=l10 sig_type=std_logic lab=b1n}
T {9 units of the 14.25 um unit} 1660 -662 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -480 0 0 {name=C1nr model=cap_mim_m3_1 W=14.25 L=7.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -510 0 1 {name=l11 sig_type=std_logic lab=V1N}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l12 sig_type=std_logic lab=b1n}
T {remainder, 224.4 fF} 1660 -502 0 0 0.2 0.2 {layer=8}
T {L2 = 1.219: 4.388 pF a side} -40 -340 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=ME2p
W=54.88
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l1009 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l1010 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1011 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l1012 sig_type=std_logic lab=VSS}
T {L2: 45 um per 3.6 pF, scaled by 4.388 pF} 140 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -280 0 0 {name=C2p model=cap_mim_m3_1 W=14.25 L=14.25 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l15 sig_type=std_logic lab=I2P}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 sig_type=std_logic lab=b2p}
T {10 units of the 14.25 um unit} 560 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -120 0 0 {name=C2pr model=cap_mim_m3_1 W=14.25 L=8.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l17 sig_type=std_logic lab=I2P}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l18 sig_type=std_logic lab=b2p}
T {remainder, 240.8 fF} 560 -142 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=ME2n
W=54.88
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=l1013 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=l1014 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l1015 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l1016 sig_type=std_logic lab=VSS}
T {L2: 45 um per 3.6 pF, scaled by 4.388 pF} 1240 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -280 0 0 {name=C2n model=cap_mim_m3_1 W=14.25 L=14.25 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l21 sig_type=std_logic lab=I2N}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l22 sig_type=std_logic lab=b2n}
T {10 units of the 14.25 um unit} 1660 -302 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -120 0 0 {name=C2nr model=cap_mim_m3_1 W=14.25 L=8.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l23 sig_type=std_logic lab=I2N}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l24 sig_type=std_logic lab=b2n}
T {remainder, 240.8 fF} 1660 -142 0 0 0.2 0.2 {layer=8}
T {C3 = 1.417: 5.101 pF a side} -40 20 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=ME3p
W=63.84
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1017 sig_type=std_logic lab=b3p}
C {devices/lab_pin.sym} -20 80 0 0 {name=l1018 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} 20 80 0 1 {name=l1019 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l1020 sig_type=std_logic lab=VSS}
T {C3: 45 um per 3.6 pF, scaled by 5.101 pF} 140 58 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 80 0 0 {name=C3p model=cap_mim_m3_1 W=14.25 L=14.25 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 1 {name=l27 sig_type=std_logic lab=V3P}
C {devices/lab_pin.sym} 420 110 0 1 {name=l28 sig_type=std_logic lab=b3p}
T {12 units of the 14.25 um unit} 560 58 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 240 0 0 {name=C3pr model=cap_mim_m3_1 W=14.25 L=4.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l29 sig_type=std_logic lab=V3P}
C {devices/lab_pin.sym} 420 270 0 1 {name=l30 sig_type=std_logic lab=b3p}
T {remainder, 123.8 fF} 560 218 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=ME3n
W=63.84
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l1021 sig_type=std_logic lab=b3n}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l1022 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l1023 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l1024 sig_type=std_logic lab=VSS}
T {C3: 45 um per 3.6 pF, scaled by 5.101 pF} 1240 58 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 80 0 0 {name=C3n model=cap_mim_m3_1 W=14.25 L=14.25 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l33 sig_type=std_logic lab=V3N}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l34 sig_type=std_logic lab=b3n}
T {12 units of the 14.25 um unit} 1660 58 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 240 0 0 {name=C3nr model=cap_mim_m3_1 W=14.25 L=4.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l35 sig_type=std_logic lab=V3N}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l36 sig_type=std_logic lab=b3n}
T {remainder, 123.8 fF} 1660 218 0 0 0.2 0.2 {layer=8}
T {L4 = 1.297 less the 1 pF ADC load: 3.669 pF a side} -40 380 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=ME4p
W=36.08
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l1025 sig_type=std_logic lab=b4p}
C {devices/lab_pin.sym} -20 440 0 0 {name=l1026 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} 20 440 0 1 {name=l1027 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 470 0 1 {name=l1028 sig_type=std_logic lab=VSS}
T {L4: less, the 1 pF load sits ahead of it} 140 418 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 440 0 0 {name=C4p model=cap_mim_m3_1 W=14.25 L=14.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 1 {name=l39 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 420 470 0 1 {name=l40 sig_type=std_logic lab=b4p}
T {8 units of the 14.25 um unit} 560 418 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 600 0 0 {name=C4pr model=cap_mim_m3_1 W=14.25 L=12.04 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 420 630 0 1 {name=l42 sig_type=std_logic lab=b4p}
T {remainder, 351.1 fF} 560 578 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=ME4n
W=36.08
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l1029 sig_type=std_logic lab=b4n}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l1030 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l1031 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l1032 sig_type=std_logic lab=VSS}
T {L4: less, the 1 pF load sits ahead of it} 1240 418 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 440 0 0 {name=C4n model=cap_mim_m3_1 W=14.25 L=14.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l45 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l46 sig_type=std_logic lab=b4n}
T {8 units of the 14.25 um unit} 1660 418 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 600 0 0 {name=C4nr model=cap_mim_m3_1 W=14.25 L=12.04 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l47 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l48 sig_type=std_logic lab=b4n}
T {remainder, 351.1 fF} 1660 578 0 0 0.2 0.2 {layer=8}
T {C2 = 0.2304: 0.829 pF a side, one unit with its top plate on each node} -40 740 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CBpa model=cap_mim_m3_1 W=14.25 L=14.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l49 sig_type=std_logic lab=V1P}
C {devices/lab_pin.sym} 0 830 0 1 {name=l50 sig_type=std_logic lab=V3P}
T {1 unit, top plate on V1P} 140 778 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=CBpb model=cap_mim_m3_1 W=14.25 L=14.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 1 {name=l51 sig_type=std_logic lab=V3P}
C {devices/lab_pin.sym} 0 990 0 1 {name=l52 sig_type=std_logic lab=V1P}
T {1 unit, top plate on V3P} 140 938 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=CBna model=cap_mim_m3_1 W=14.25 L=14.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l53 sig_type=std_logic lab=V1N}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l54 sig_type=std_logic lab=V3N}
T {1 unit, top plate on V1N} 1240 778 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 960 0 0 {name=CBnb model=cap_mim_m3_1 W=14.25 L=14.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l55 sig_type=std_logic lab=V3N}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l56 sig_type=std_logic lab=V1N}
T {1 unit, top plate on V3N} 1240 938 0 0 0.2 0.2 {layer=8}
T {input common-mode sense} -40 1100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 0 1160 0 0 {name=RSp
W=0.69
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l57 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 1190 0 1 {name=l58 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {94 kohm: loads the 2 kohm source by 0.09 dB} 140 1138 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1100 1160 0 0 {name=RSn
W=0.69
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 1130 0 1 {name=l60 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1100 1190 0 1 {name=l61 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1080 1160 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {94 kohm, same as RSp} 1240 1138 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1360 0 0 {name=CS model=cap_mim_m3_1 W=14.25 L=14.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l63 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {4 units of the 14.25 um unit: 2.003 pF with CSr} 140 1338 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1520 0 0 {name=CSr model=cap_mim_m3_1 W=14.25 L=11.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1490 0 1 {name=l65 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 0 1550 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {remainder, 344.4 fF} 140 1498 0 0 0.2 0.2 {layer=8}
T {the pole at VCMI is 1.7 MHz} 1100 1340 0 0 0.2 0.2 {layer=8}
T {series elements: triode NMOS, gate from the diode MER on ISE} -40 1700 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1780 0 0 {name=MER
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l1033 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l1034 sig_type=std_logic lab=ISE}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l1035 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l1036 sig_type=std_logic lab=VSS}
T {replica: W/L = 2 keeps it in strong inversion down to ITUNE/4 of 1.4 uA plus the 2.5 uA floor; same L as the elements} 140 1758 0 0 0.2 0.2 {layer=8}
