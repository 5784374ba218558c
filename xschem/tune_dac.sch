v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tune_dac.sch   current DAC that sources ITUNE
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Enable and floor} -60 -1020 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MENP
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
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {EN inverter, L=0.5 for leakage} 120 -822 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 -660 0 0 {name=MENN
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
C {devices/lab_pin.sym} 20 -690 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same length as MENP} 120 -682 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=MFLOOR
W=19.2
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
C {devices/lab_pin.sym} 620 -830 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l11 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {floor: 19.2/26.4 of an IBIAS copy, 4.0 uA,
below the lowest range end} 720 -822 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 -660 0 0 {name=MFLOORSW
W=3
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
C {devices/lab_pin.sym} 620 -690 0 1 {name=l13 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l15 sig_type=std_logic lab=FLOORCAS}
C {devices/lab_pin.sym} 620 -660 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {open while EN is low; W as MSWITCH scaled to
4 uA} 720 -682 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -520 0 0 {name=MFLOORCAS
W=52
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
C {devices/lab_pin.sym} 620 -550 0 1 {name=l17 sig_type=std_logic lab=FLOORCAS}
C {devices/lab_pin.sym} 580 -520 0 0 {name=l18 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l19 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same density as MCASCODE} 720 -542 0 0 0.2 0.2 {layer=8}
T {Thermometer units} -60 -320 0 0 0.5 0.5 {layer=4}
T {Unit k drives IOUT while T[k] is high, feeds FEED while T[k] is low and T[k-1] high, and is open otherwise.
Unit 15 has its T tied low, so it only ever feeds. EN low opens every unit and the floor, and the DAC then draws leakage only.
Power-down of bias_gen pulls VBP to VDD, which stops every source as well.} -60 -280 0 0 0.25 0.25 {layer=8}
C {tune_dac_unit.sym} 140 -60 0 0 {name=XU0}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l22 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 280 -60 0 1 {name=l23 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l24 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 0 0 0 0 {name=l25 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 0 20 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 0 40 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 280 0 0 1 {name=l28 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 0 80 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 100 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {unit 0, fed from ENB: the divider takes it at codes 0 to 127} 20 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 840 -60 0 0 {name=XU1}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l32 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l33 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 980 -40 0 1 {name=l34 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 700 0 0 0 {name=l35 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 700 20 0 0 {name=l36 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 700 40 0 0 {name=l37 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 980 0 0 1 {name=l38 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 700 80 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {unit 1} 720 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 1540 -60 0 0 {name=XU2}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l41 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1400 -40 0 0 {name=l42 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1680 -60 0 1 {name=l43 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1680 -40 0 1 {name=l44 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l45 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l46 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l47 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l48 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {unit 2} 1420 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 2240 -60 0 0 {name=XU3}
C {devices/lab_pin.sym} 2100 -60 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2100 -40 0 0 {name=l52 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 2380 -60 0 1 {name=l53 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 2380 -40 0 1 {name=l54 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l55 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2100 20 0 0 {name=l56 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2100 40 0 0 {name=l57 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l58 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 2100 80 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 100 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit 3} 2120 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 2940 -60 0 0 {name=XU4}
C {devices/lab_pin.sym} 2800 -60 0 0 {name=l61 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2800 -40 0 0 {name=l62 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 3080 -60 0 1 {name=l63 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 3080 -40 0 1 {name=l64 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l65 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 2800 20 0 0 {name=l66 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2800 40 0 0 {name=l67 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 3080 0 0 1 {name=l68 sig_type=std_logic lab=SELB4}
C {devices/lab_pin.sym} 2800 80 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 100 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {unit 4} 2820 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 3640 -60 0 0 {name=XU5}
C {devices/lab_pin.sym} 3500 -60 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 3500 -40 0 0 {name=l72 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 3780 -60 0 1 {name=l73 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 3780 -40 0 1 {name=l74 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l75 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 3500 20 0 0 {name=l76 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3500 40 0 0 {name=l77 sig_type=std_logic lab=SELB4}
C {devices/lab_pin.sym} 3780 0 0 1 {name=l78 sig_type=std_logic lab=SELB5}
C {devices/lab_pin.sym} 3500 80 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3500 100 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {unit 5} 3520 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 4340 -60 0 0 {name=XU6}
C {devices/lab_pin.sym} 4200 -60 0 0 {name=l81 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4200 -40 0 0 {name=l82 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 4480 -60 0 1 {name=l83 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 4480 -40 0 1 {name=l84 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 4200 0 0 0 {name=l85 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 4200 20 0 0 {name=l86 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4200 40 0 0 {name=l87 sig_type=std_logic lab=SELB5}
C {devices/lab_pin.sym} 4480 0 0 1 {name=l88 sig_type=std_logic lab=SELB6}
C {devices/lab_pin.sym} 4200 80 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4200 100 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {unit 6} 4220 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 5040 -60 0 0 {name=XU7}
C {devices/lab_pin.sym} 4900 -60 0 0 {name=l91 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4900 -40 0 0 {name=l92 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 5180 -60 0 1 {name=l93 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 5180 -40 0 1 {name=l94 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 4900 0 0 0 {name=l95 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 4900 20 0 0 {name=l96 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4900 40 0 0 {name=l97 sig_type=std_logic lab=SELB6}
C {devices/lab_pin.sym} 5180 0 0 1 {name=l98 sig_type=std_logic lab=SELB7}
C {devices/lab_pin.sym} 4900 80 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4900 100 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {unit 7} 4920 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 5740 -60 0 0 {name=XU8}
C {devices/lab_pin.sym} 5600 -60 0 0 {name=l101 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 5600 -40 0 0 {name=l102 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 5880 -60 0 1 {name=l103 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 5880 -40 0 1 {name=l104 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 5600 0 0 0 {name=l105 sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 5600 20 0 0 {name=l106 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 5600 40 0 0 {name=l107 sig_type=std_logic lab=SELB7}
C {devices/lab_pin.sym} 5880 0 0 1 {name=l108 sig_type=std_logic lab=SELB8}
C {devices/lab_pin.sym} 5600 80 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5600 100 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {unit 8} 5620 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 6440 -60 0 0 {name=XU9}
C {devices/lab_pin.sym} 6300 -60 0 0 {name=l111 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 6300 -40 0 0 {name=l112 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 6580 -60 0 1 {name=l113 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 6580 -40 0 1 {name=l114 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 6300 0 0 0 {name=l115 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 6300 20 0 0 {name=l116 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 6300 40 0 0 {name=l117 sig_type=std_logic lab=SELB8}
C {devices/lab_pin.sym} 6580 0 0 1 {name=l118 sig_type=std_logic lab=SELB9}
C {devices/lab_pin.sym} 6300 80 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6300 100 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {unit 9} 6320 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 7140 -60 0 0 {name=XU10}
C {devices/lab_pin.sym} 7000 -60 0 0 {name=l121 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 7000 -40 0 0 {name=l122 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 7280 -60 0 1 {name=l123 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 7280 -40 0 1 {name=l124 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 7000 0 0 0 {name=l125 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 7000 20 0 0 {name=l126 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 7000 40 0 0 {name=l127 sig_type=std_logic lab=SELB9}
C {devices/lab_pin.sym} 7280 0 0 1 {name=l128 sig_type=std_logic lab=SELB10}
C {devices/lab_pin.sym} 7000 80 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7000 100 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {unit 10} 7020 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 7840 -60 0 0 {name=XU11}
C {devices/lab_pin.sym} 7700 -60 0 0 {name=l131 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 7700 -40 0 0 {name=l132 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 7980 -60 0 1 {name=l133 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 7980 -40 0 1 {name=l134 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 7700 0 0 0 {name=l135 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 7700 20 0 0 {name=l136 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 7700 40 0 0 {name=l137 sig_type=std_logic lab=SELB10}
C {devices/lab_pin.sym} 7980 0 0 1 {name=l138 sig_type=std_logic lab=SELB11}
C {devices/lab_pin.sym} 7700 80 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7700 100 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {unit 11} 7720 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 8540 -60 0 0 {name=XU12}
C {devices/lab_pin.sym} 8400 -60 0 0 {name=l141 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 8400 -40 0 0 {name=l142 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 8680 -60 0 1 {name=l143 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 8680 -40 0 1 {name=l144 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 8400 0 0 0 {name=l145 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 8400 20 0 0 {name=l146 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 8400 40 0 0 {name=l147 sig_type=std_logic lab=SELB11}
C {devices/lab_pin.sym} 8680 0 0 1 {name=l148 sig_type=std_logic lab=SELB12}
C {devices/lab_pin.sym} 8400 80 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8400 100 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {unit 12} 8420 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 9240 -60 0 0 {name=XU13}
C {devices/lab_pin.sym} 9100 -60 0 0 {name=l151 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 9100 -40 0 0 {name=l152 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 9380 -60 0 1 {name=l153 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 9380 -40 0 1 {name=l154 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 9100 0 0 0 {name=l155 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 9100 20 0 0 {name=l156 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 9100 40 0 0 {name=l157 sig_type=std_logic lab=SELB12}
C {devices/lab_pin.sym} 9380 0 0 1 {name=l158 sig_type=std_logic lab=SELB13}
C {devices/lab_pin.sym} 9100 80 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9100 100 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {unit 13} 9120 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 9940 -60 0 0 {name=XU14}
C {devices/lab_pin.sym} 9800 -60 0 0 {name=l161 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 9800 -40 0 0 {name=l162 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 10080 -60 0 1 {name=l163 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 10080 -40 0 1 {name=l164 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 9800 0 0 0 {name=l165 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 9800 20 0 0 {name=l166 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 9800 40 0 0 {name=l167 sig_type=std_logic lab=SELB13}
C {devices/lab_pin.sym} 10080 0 0 1 {name=l168 sig_type=std_logic lab=SELB14}
C {devices/lab_pin.sym} 9800 80 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9800 100 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {unit 14} 9820 -140 0 0 0.2 0.2 {layer=8}
C {tune_dac_unit.sym} 10640 -60 0 0 {name=XU15}
C {devices/lab_pin.sym} 10500 -60 0 0 {name=l171 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 10500 -40 0 0 {name=l172 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 10780 -60 0 1 {name=l173 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 10780 -40 0 1 {name=l174 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 10500 0 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 10500 20 0 0 {name=l176 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 10500 40 0 0 {name=l177 sig_type=std_logic lab=SELB14}
C {devices/lab_pin.sym} 10780 0 0 1 {name=l178 sig_type=std_logic lab=SELB15}
C {devices/lab_pin.sym} 10500 80 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 10500 100 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {unit 15, T tied low: feeds the divider at codes 1920 to 2047} 10520 -140 0 0 0.2 0.2 {layer=8}
T {Binary divider on FEED} -60 300 0 0 0.5 0.5 {layer=4}
T {The unit on FEED is split by seven binary branches and a one-LSB terminator, all 2.4/20 devices in
parallel (mult is the weight: one mismatch draw with the spread of the whole branch). B[j] high passes branch j
to IOUT through a transmission gate; B[j] low dumps it to VSS. The terminator always goes to VSS.

Monotonic by construction: an upper step moves the unit on FEED to IOUT whole, so the output rises by the
terminator, 1/128 of that unit, whatever the mismatch between units. This needs the unit to give the same
current on both paths, which MCASCODE sets to within 0.1 % (one LSB is 0.78 %) at every corner.
Shown on mismatch seeds only: the steps inside a segment, set by the matching of the divider branches
(a spread of about 0.26 LSB at the midscale step).} -60 340 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MDIV6
W=2.4
L=20
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l181 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} -20 900 0 0 {name=l182 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 20 930 0 1 {name=l183 sig_type=std_logic lab=BRANCH6}
C {devices/lab_pin.sym} 20 900 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {branch of 64 LSB. W*L=48 um2 a LSB keeps the
midscale step within 0.3 LSB (one sigma);
W/L total 15.4 at L=20 sets FEED} 120 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MPASSN6
W=2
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l185 sig_type=std_logic lab=BRANCH6}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l186 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l187 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {pass to IOUT, NMOS half of the gate} 120 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1180 0 0 {name=MPASSP6
W=2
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
C {devices/lab_pin.sym} 20 1150 0 1 {name=l189 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l190 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l191 sig_type=std_logic lab=BRANCH6}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {PMOS half: passes 1.0 V at ss_cold, where
the NMOS alone leaves the branch in triode} 120 1158 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MDUMP6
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
C {devices/lab_pin.sym} 20 1290 0 1 {name=l193 sig_type=std_logic lab=BRANCH6}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l194 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {dump to VSS: every dumped branch sits at 0 V} 120 1298 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 1460 0 0 {name=MBITP6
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
C {devices/lab_pin.sym} 20 1430 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l198 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l199 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {bit inverter, L=0.5 for leakage} 120 1438 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MBITN6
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
C {devices/lab_pin.sym} 20 1570 0 1 {name=l201 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l202 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {same length as MBITP6} 120 1578 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MDIV5
W=2.4
L=20
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l205 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 780 900 0 0 {name=l206 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 820 930 0 1 {name=l207 sig_type=std_logic lab=BRANCH5}
C {devices/lab_pin.sym} 820 900 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {branch of 32 LSB, same unit device} 920 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1040 0 0 {name=MPASSN5
W=2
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
C {devices/lab_pin.sym} 820 1010 0 1 {name=l209 sig_type=std_logic lab=BRANCH5}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l210 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l211 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {same as MPASSN6} 920 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1180 0 0 {name=MPASSP5
W=2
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
C {devices/lab_pin.sym} 820 1150 0 1 {name=l213 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 780 1180 0 0 {name=l214 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} 820 1210 0 1 {name=l215 sig_type=std_logic lab=BRANCH5}
C {devices/lab_pin.sym} 820 1180 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {same as MPASSP6} 920 1158 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 1320 0 0 {name=MDUMP5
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
C {devices/lab_pin.sym} 820 1290 0 1 {name=l217 sig_type=std_logic lab=BRANCH5}
C {devices/lab_pin.sym} 780 1320 0 0 {name=l218 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {same as MDUMP6} 920 1298 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 800 1460 0 0 {name=MBITP5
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
C {devices/lab_pin.sym} 820 1430 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l222 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 820 1490 0 1 {name=l223 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} 820 1460 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {same as MBITP6} 920 1438 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MBITN5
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
C {devices/lab_pin.sym} 820 1570 0 1 {name=l225 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l226 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {same as MBITN6} 920 1578 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=MDIV4
W=2.4
L=20
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l229 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l230 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l231 sig_type=std_logic lab=BRANCH4}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {branch of 16 LSB, same unit device} 1720 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1040 0 0 {name=MPASSN4
W=2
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
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l233 sig_type=std_logic lab=BRANCH4}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l234 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l235 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {same as MPASSN6} 1720 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1180 0 0 {name=MPASSP4
W=2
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
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l237 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1580 1180 0 0 {name=l238 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 1620 1210 0 1 {name=l239 sig_type=std_logic lab=BRANCH4}
C {devices/lab_pin.sym} 1620 1180 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {same as MPASSP6} 1720 1158 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1320 0 0 {name=MDUMP4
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
C {devices/lab_pin.sym} 1620 1290 0 1 {name=l241 sig_type=std_logic lab=BRANCH4}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l242 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1320 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {same as MDUMP6} 1720 1298 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1460 0 0 {name=MBITP4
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
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1460 0 0 {name=l246 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 1620 1490 0 1 {name=l247 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 1620 1460 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {same as MBITP6} 1720 1438 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MBITN4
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
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l249 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l250 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {same as MBITN6} 1720 1578 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 900 0 0 {name=MDIV3
W=2.4
L=20
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l253 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l254 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l255 sig_type=std_logic lab=BRANCH3}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {branch of 8 LSB, same unit device} 2520 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1040 0 0 {name=MPASSN3
W=2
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
C {devices/lab_pin.sym} 2420 1010 0 1 {name=l257 sig_type=std_logic lab=BRANCH3}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l258 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l259 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {same as MPASSN6} 2520 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1180 0 0 {name=MPASSP3
W=2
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
C {devices/lab_pin.sym} 2420 1150 0 1 {name=l261 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 2380 1180 0 0 {name=l262 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 2420 1210 0 1 {name=l263 sig_type=std_logic lab=BRANCH3}
C {devices/lab_pin.sym} 2420 1180 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {same as MPASSP6} 2520 1158 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1320 0 0 {name=MDUMP3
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
C {devices/lab_pin.sym} 2420 1290 0 1 {name=l265 sig_type=std_logic lab=BRANCH3}
C {devices/lab_pin.sym} 2380 1320 0 0 {name=l266 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 2420 1350 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1320 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {same as MDUMP6} 2520 1298 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1460 0 0 {name=MBITP3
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
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 1460 0 0 {name=l270 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2420 1490 0 1 {name=l271 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 2420 1460 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {same as MBITP6} 2520 1438 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MBITN3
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
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l273 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l274 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {same as MBITN6} 2520 1578 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 900 0 0 {name=MDIV2
W=2.4
L=20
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
C {devices/lab_pin.sym} 3220 870 0 1 {name=l277 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l278 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l279 sig_type=std_logic lab=BRANCH2}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l280 sig_type=std_logic lab=VDD}
T {branch of 4 LSB, same unit device} 3320 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1040 0 0 {name=MPASSN2
W=2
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
C {devices/lab_pin.sym} 3220 1010 0 1 {name=l281 sig_type=std_logic lab=BRANCH2}
C {devices/lab_pin.sym} 3180 1040 0 0 {name=l282 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 3220 1070 0 1 {name=l283 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 3220 1040 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {same as MPASSN6} 3320 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1180 0 0 {name=MPASSP2
W=2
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
C {devices/lab_pin.sym} 3220 1150 0 1 {name=l285 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 3180 1180 0 0 {name=l286 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 3220 1210 0 1 {name=l287 sig_type=std_logic lab=BRANCH2}
C {devices/lab_pin.sym} 3220 1180 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {same as MPASSP6} 3320 1158 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1320 0 0 {name=MDUMP2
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
C {devices/lab_pin.sym} 3220 1290 0 1 {name=l289 sig_type=std_logic lab=BRANCH2}
C {devices/lab_pin.sym} 3180 1320 0 0 {name=l290 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 3220 1350 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1320 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {same as MDUMP6} 3320 1298 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1460 0 0 {name=MBITP2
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
C {devices/lab_pin.sym} 3220 1430 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 1460 0 0 {name=l294 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 3220 1490 0 1 {name=l295 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 3220 1460 0 1 {name=l296 sig_type=std_logic lab=VDD}
T {same as MBITP6} 3320 1438 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1600 0 0 {name=MBITN2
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
C {devices/lab_pin.sym} 3220 1570 0 1 {name=l297 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l298 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 3220 1630 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1600 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {same as MBITN6} 3320 1578 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 900 0 0 {name=MDIV1
W=2.4
L=20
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
C {devices/lab_pin.sym} 4020 870 0 1 {name=l301 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 3980 900 0 0 {name=l302 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 4020 930 0 1 {name=l303 sig_type=std_logic lab=BRANCH1}
C {devices/lab_pin.sym} 4020 900 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {branch of 2 LSB, same unit device} 4120 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1040 0 0 {name=MPASSN1
W=2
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
C {devices/lab_pin.sym} 4020 1010 0 1 {name=l305 sig_type=std_logic lab=BRANCH1}
C {devices/lab_pin.sym} 3980 1040 0 0 {name=l306 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 4020 1070 0 1 {name=l307 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 4020 1040 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {same as MPASSN6} 4120 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1180 0 0 {name=MPASSP1
W=2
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
C {devices/lab_pin.sym} 4020 1150 0 1 {name=l309 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 3980 1180 0 0 {name=l310 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 4020 1210 0 1 {name=l311 sig_type=std_logic lab=BRANCH1}
C {devices/lab_pin.sym} 4020 1180 0 1 {name=l312 sig_type=std_logic lab=VDD}
T {same as MPASSP6} 4120 1158 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1320 0 0 {name=MDUMP1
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
C {devices/lab_pin.sym} 4020 1290 0 1 {name=l313 sig_type=std_logic lab=BRANCH1}
C {devices/lab_pin.sym} 3980 1320 0 0 {name=l314 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 4020 1350 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 1320 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {same as MDUMP6} 4120 1298 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1460 0 0 {name=MBITP1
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
C {devices/lab_pin.sym} 4020 1430 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3980 1460 0 0 {name=l318 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 4020 1490 0 1 {name=l319 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 4020 1460 0 1 {name=l320 sig_type=std_logic lab=VDD}
T {same as MBITP6} 4120 1438 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1600 0 0 {name=MBITN1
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
C {devices/lab_pin.sym} 4020 1570 0 1 {name=l321 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 3980 1600 0 0 {name=l322 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 4020 1630 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 1600 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {same as MBITN6} 4120 1578 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 900 0 0 {name=MDIV0
W=2.4
L=20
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
C {devices/lab_pin.sym} 4820 870 0 1 {name=l325 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 4780 900 0 0 {name=l326 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 4820 930 0 1 {name=l327 sig_type=std_logic lab=BRANCH0}
C {devices/lab_pin.sym} 4820 900 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {branch of 1 LSB, same unit device} 4920 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 1040 0 0 {name=MPASSN0
W=2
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
C {devices/lab_pin.sym} 4820 1010 0 1 {name=l329 sig_type=std_logic lab=BRANCH0}
C {devices/lab_pin.sym} 4780 1040 0 0 {name=l330 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 4820 1070 0 1 {name=l331 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 4820 1040 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {same as MPASSN6} 4920 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 1180 0 0 {name=MPASSP0
W=2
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
C {devices/lab_pin.sym} 4820 1150 0 1 {name=l333 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 4780 1180 0 0 {name=l334 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 4820 1210 0 1 {name=l335 sig_type=std_logic lab=BRANCH0}
C {devices/lab_pin.sym} 4820 1180 0 1 {name=l336 sig_type=std_logic lab=VDD}
T {same as MPASSP6} 4920 1158 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1320 0 0 {name=MDUMP0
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
C {devices/lab_pin.sym} 4820 1290 0 1 {name=l337 sig_type=std_logic lab=BRANCH0}
C {devices/lab_pin.sym} 4780 1320 0 0 {name=l338 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 4820 1350 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 1320 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {same as MDUMP6} 4920 1298 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1460 0 0 {name=MBITP0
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
C {devices/lab_pin.sym} 4820 1430 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4780 1460 0 0 {name=l342 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 4820 1490 0 1 {name=l343 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 4820 1460 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {same as MBITP6} 4920 1438 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1600 0 0 {name=MBITN0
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
C {devices/lab_pin.sym} 4820 1570 0 1 {name=l345 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 4780 1600 0 0 {name=l346 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 4820 1630 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 1600 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {same as MBITN6} 4920 1578 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 900 0 0 {name=MTERM
W=2.4
L=20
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
C {devices/lab_pin.sym} 5620 870 0 1 {name=l349 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 5580 900 0 0 {name=l350 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 5620 930 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5620 900 0 1 {name=l352 sig_type=std_logic lab=VDD}
T {terminator, 1 LSB, always to VSS} 5720 878 0 0 0.2 0.2 {layer=8}
C {devices/ipin.sym} -800 -1020 0 0 {name=p1 lab=VBP}
C {devices/ipin.sym} -800 -980 0 0 {name=p2 lab=VBC}
C {devices/opin.sym} -800 -940 0 0 {name=p3 lab=IOUT}
C {devices/ipin.sym} -800 -900 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -800 -860 0 0 {name=p5 lab=T14}
C {devices/ipin.sym} -800 -820 0 0 {name=p6 lab=T13}
C {devices/ipin.sym} -800 -780 0 0 {name=p7 lab=T12}
C {devices/ipin.sym} -800 -740 0 0 {name=p8 lab=T11}
C {devices/ipin.sym} -800 -700 0 0 {name=p9 lab=T10}
C {devices/ipin.sym} -800 -660 0 0 {name=p10 lab=T9}
C {devices/ipin.sym} -800 -620 0 0 {name=p11 lab=T8}
C {devices/ipin.sym} -800 -580 0 0 {name=p12 lab=T7}
C {devices/ipin.sym} -800 -540 0 0 {name=p13 lab=T6}
C {devices/ipin.sym} -800 -500 0 0 {name=p14 lab=T5}
C {devices/ipin.sym} -800 -460 0 0 {name=p15 lab=T4}
C {devices/ipin.sym} -800 -420 0 0 {name=p16 lab=T3}
C {devices/ipin.sym} -800 -380 0 0 {name=p17 lab=T2}
C {devices/ipin.sym} -800 -340 0 0 {name=p18 lab=T1}
C {devices/ipin.sym} -800 -300 0 0 {name=p19 lab=T0}
C {devices/ipin.sym} -800 -260 0 0 {name=p20 lab=B6}
C {devices/ipin.sym} -800 -220 0 0 {name=p21 lab=B5}
C {devices/ipin.sym} -800 -180 0 0 {name=p22 lab=B4}
C {devices/ipin.sym} -800 -140 0 0 {name=p23 lab=B3}
C {devices/ipin.sym} -800 -100 0 0 {name=p24 lab=B2}
C {devices/ipin.sym} -800 -60 0 0 {name=p25 lab=B1}
C {devices/ipin.sym} -800 -20 0 0 {name=p26 lab=B0}
C {devices/iopin.sym} -800 20 0 0 {name=p27 lab=VDD}
C {devices/iopin.sym} -800 60 0 0 {name=p28 lab=VSS}
