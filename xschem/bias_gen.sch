v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bias_gen.sch   bias currents, cascode gate voltages and VCM
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {IREF input, reference sinks and VBPC} -60 -520 0 0 0.5 0.5 {layer=4}
T {IBIAS copies (IREF/2) and VBNC} 1440 -520 0 0 0.5 0.5 {layer=4}
T {ITUNE input and ITUNE/4 copies} -60 380 0 0 0.5 0.5 {layer=4}
T {VCM divider} 5140 -520 0 0 0.5 0.5 {layer=4}
N 20 30 20 110 {lab=NREF}
N 520 30 520 110 {lab=NREF}
N 1020 30 1020 110 {lab=NBP}
N 1520 30 1520 110 {lab=NIBN}
N 1020 -270 1020 -190 {lab=NPB}
N 1020 -130 1020 -30 {lab=VBPC}
N 1520 -270 1520 -190 {lab=NIB0}
N 1520 -130 1520 -30 {lab=GIB}
N 2020 -270 2020 -190 {lab=NIB1}
N 2520 -270 2520 -190 {lab=NIB2}
N 3020 -270 3020 -190 {lab=NIB3}
N 3520 -270 3520 -190 {lab=NIB4}
N 4020 -270 4020 -190 {lab=NIB5}
N 4520 -270 4520 -190 {lab=NIB6}
N 4520 -130 4520 -30 {lab=VBNC}
N 4520 30 4520 110 {lab=NNB}
N 20 930 20 1010 {lab=NTI}
N 520 930 520 1010 {lab=NTI}
N 1020 930 1020 1010 {lab=NTI}
N 1520 930 1520 1010 {lab=NTI}
N 2020 530 2020 610 {lab=NT0}
N 2020 670 2020 740 {lab=GIT}
N 2020 800 2020 870 {lab=VBPT}
N 2020 930 2020 1010 {lab=NTO}
N 2520 530 2520 610 {lab=NT1}
N 3020 530 3020 610 {lab=NT2}
N 3520 530 3520 610 {lab=NT3}
N 4020 530 4020 610 {lab=NT4}
N 4520 530 4520 610 {lab=NT5}
N 5200 -270 5200 -190 {lab=NCM1}
N 5200 -130 5200 -50 {lab=VCM}
N 5200 10 5200 90 {lab=NCM2}
N 5200 150 5200 230 {lab=NCM3}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l8 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 30 0 1 {name=l9 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 170 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 140 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 140 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l15 sig_type=std_logic lab=NBP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 140 0 0 {name=l19 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=NIBN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l28 sig_type=std_logic lab=NPB}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l29 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l31 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l32 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l35 sig_type=std_logic lab=NIB0}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l36 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l38 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l39 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l42 sig_type=std_logic lab=NIB1}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l43 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l45 sig_type=std_logic lab=IBIAS1}
C {devices/lab_pin.sym} 1980 -160 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2020 -160 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l49 sig_type=std_logic lab=NIB2}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l50 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l52 sig_type=std_logic lab=IBIAS2}
C {devices/lab_pin.sym} 2480 -160 0 0 {name=l53 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2520 -160 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l56 sig_type=std_logic lab=NIB3}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l57 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l59 sig_type=std_logic lab=IBIAS3}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=l60 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 3020 -160 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l63 sig_type=std_logic lab=NIB4}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l64 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l66 sig_type=std_logic lab=IBIAS4}
C {devices/lab_pin.sym} 3480 -160 0 0 {name=l67 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 3520 -160 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 -330 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l70 sig_type=std_logic lab=NIB5}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l71 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 4020 -300 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 -130 0 1 {name=l73 sig_type=std_logic lab=IBIAS5}
C {devices/lab_pin.sym} 3980 -160 0 0 {name=l74 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 4020 -160 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4520 -330 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4520 -270 0 1 {name=l77 sig_type=std_logic lab=NIB6}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l78 sig_type=std_logic lab=GIB}
C {devices/lab_pin.sym} 4520 -300 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4520 -130 0 1 {name=l80 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 4480 -160 0 0 {name=l81 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 4520 -160 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l83 sig_type=std_logic lab=NNB}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l84 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 170 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4480 140 0 0 {name=l87 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 4520 140 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 870 0 1 {name=l89 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 20 930 0 1 {name=l90 sig_type=std_logic lab=NTI}
C {devices/lab_pin.sym} -20 900 0 0 {name=l91 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 900 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l94 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 870 0 1 {name=l96 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 520 930 0 1 {name=l97 sig_type=std_logic lab=NTI}
C {devices/lab_pin.sym} 480 900 0 0 {name=l98 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 520 900 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l101 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l103 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l104 sig_type=std_logic lab=NTI}
C {devices/lab_pin.sym} 980 900 0 0 {name=l105 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l108 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 1020 1040 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l110 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l111 sig_type=std_logic lab=NTI}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l112 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l115 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l118 sig_type=std_logic lab=NT0}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l119 sig_type=std_logic lab=GIT}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l121 sig_type=std_logic lab=GIT}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l122 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 2020 640 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l124 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l126 sig_type=std_logic lab=NTO}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l127 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l130 sig_type=std_logic lab=ITUNE}
C {devices/lab_pin.sym} 2020 1040 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l133 sig_type=std_logic lab=NT1}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l134 sig_type=std_logic lab=GIT}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l136 sig_type=std_logic lab=ITUNE1}
C {devices/lab_pin.sym} 2480 640 0 0 {name=l137 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 2520 640 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l140 sig_type=std_logic lab=NT2}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l141 sig_type=std_logic lab=GIT}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l143 sig_type=std_logic lab=ITUNE2}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l144 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 3020 640 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 470 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 530 0 1 {name=l147 sig_type=std_logic lab=NT3}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l148 sig_type=std_logic lab=GIT}
C {devices/lab_pin.sym} 3520 500 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 670 0 1 {name=l150 sig_type=std_logic lab=ITUNE3}
C {devices/lab_pin.sym} 3480 640 0 0 {name=l151 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 3520 640 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 470 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 530 0 1 {name=l154 sig_type=std_logic lab=NT4}
C {devices/lab_pin.sym} 3980 500 0 0 {name=l155 sig_type=std_logic lab=GIT}
C {devices/lab_pin.sym} 4020 500 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 670 0 1 {name=l157 sig_type=std_logic lab=ITUNE4}
C {devices/lab_pin.sym} 3980 640 0 0 {name=l158 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 4020 640 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4520 470 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4520 530 0 1 {name=l161 sig_type=std_logic lab=NT5}
C {devices/lab_pin.sym} 4480 500 0 0 {name=l162 sig_type=std_logic lab=GIT}
C {devices/lab_pin.sym} 4520 500 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4520 670 0 1 {name=l164 sig_type=std_logic lab=ITUNE5}
C {devices/lab_pin.sym} 4480 640 0 0 {name=l165 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 4520 640 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5200 -330 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5200 -270 0 0 {name=l168 sig_type=std_logic lab=NCM1}
C {devices/lab_pin.sym} 5180 -300 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5200 -130 0 0 {name=l170 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 5180 -160 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5200 10 0 0 {name=l172 sig_type=std_logic lab=NCM2}
C {devices/lab_pin.sym} 5180 -20 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5200 150 0 0 {name=l174 sig_type=std_logic lab=NCM3}
C {devices/lab_pin.sym} 5180 120 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5200 290 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5180 260 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5700 -50 0 0 {name=l178 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 5700 10 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNREFC1
W=20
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
T {lvt, W/L=40: low Vgs (self-cascode top),
keeps the sink ratio within 0.5 %} 120 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNREF1
W=4
L=4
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
T {IREF diode, unit 1 of 2.
nfet_01v8 W/L=1 at 5 uA: high Vgs, so the
lvt top device leaves it 0.24 V of Vds} 120 118 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MNREFC2
W=20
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
T {IREF diode top, same as MNREFC1} 620 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 0 {name=MNREF2
W=4
L=4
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
T {IREF diode, unit 2 of 2} 620 118 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MNBPC
W=20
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
T {sink top, same as MNREFC1} 1120 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MNBP
W=4
L=4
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
T {one unit: 5 uA for the VBPC stack} 1120 118 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MNIBC
W=20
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
T {sink top, same as MNREFC1} 1620 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 140 0 0 {name=MNIB
W=4
L=4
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
T {one unit: 5 uA for the IBIAS reference} 1620 118 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MPBP1
W=0.88
L=0.75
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
T {triode, L=0.75 sets VDD - VBPC = 0.89 V at tt,
shares the PMOS headroom of the shares and cascodes} 1120 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -160 0 0 {name=MPBP2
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
model=pfet_01v8_lvt
spiceprefix=X}
T {replica of the cell's PMOS cascode,
L=0.5 at 2 uA/um} 1120 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MPIB0
W=24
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
T {IBIAS reference.
W/L=6 at 5 uA, L=4 for output
resistance and matching} 1620 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -160 0 0 {name=MPIBC0
W=16
L=1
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
T {reference cascode.
W/L=16: low Vsg leaves the source
0.3 V under VBPC} 1620 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=MPIB1
W=24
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
T {IBIAS1 source, same as MPIB0} 2120 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -160 0 0 {name=MPIBC1
W=16
L=1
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
T {IBIAS1 cascode, same as MPIBC0} 2120 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -300 0 0 {name=MPIB2
W=24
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
T {IBIAS2 source, same as MPIB0} 2620 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -160 0 0 {name=MPIBC2
W=16
L=1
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
T {IBIAS2 cascode, same as MPIBC0} 2620 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -300 0 0 {name=MPIB3
W=24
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
T {IBIAS3 source, same as MPIB0} 3120 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -160 0 0 {name=MPIBC3
W=16
L=1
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
T {IBIAS3 cascode, same as MPIBC0} 3120 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -300 0 0 {name=MPIB4
W=24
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
T {IBIAS4 source, same as MPIB0} 3620 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -160 0 0 {name=MPIBC4
W=16
L=1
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
T {IBIAS4 cascode, same as MPIBC0} 3620 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -300 0 0 {name=MPIB5
W=24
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
T {IBIAS5 source, same as MPIB0} 4120 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -160 0 0 {name=MPIBC5
W=16
L=1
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
T {IBIAS5 cascode, same as MPIBC0} 4120 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -300 0 0 {name=MPNB
W=24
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
T {5 uA into the VBNC stack,
same as MPIB0} 4620 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -160 0 0 {name=MPNBC
W=16
L=1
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
T {VBNC stack cascode, same as MPIBC0} 4620 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 0 0 0 {name=MNBN2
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
T {replica of the cell's NMOS cascode,
L=0.5 at 3.3 uA/um} 4620 -22 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4500 140 0 0 {name=MNBN1
W=0.85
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
T {triode, L=8 sets VBNC = 1.26 V at tt,
which keeps the cell's 2.5/8 sinks saturated at the top} 4620 118 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNTIC1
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
model=nfet_01v8_lvt
spiceprefix=X}
T {input cascode at VBNC,
3 uA/um at ITUNE = 60 uA} 120 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNTI1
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
model=nfet_01v8
spiceprefix=X}
T {ITUNE diode, unit 1 of 4. L=2 keeps
the 4:1 ratio within 0.2 %} 120 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 900 0 0 {name=MNTIC2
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
model=nfet_01v8_lvt
spiceprefix=X}
T {input cascode 2, same as MNTIC1} 620 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 1040 0 0 {name=MNTI2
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
model=nfet_01v8
spiceprefix=X}
T {ITUNE diode, unit 2 of 4} 620 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=MNTIC3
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
model=nfet_01v8_lvt
spiceprefix=X}
T {input cascode 3, same as MNTIC1} 1120 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1040 0 0 {name=MNTI3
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
model=nfet_01v8
spiceprefix=X}
T {ITUNE diode, unit 3 of 4} 1120 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=MNTIC4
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
model=nfet_01v8_lvt
spiceprefix=X}
T {input cascode 4, same as MNTIC1} 1620 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 0 {name=MNTI4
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
model=nfet_01v8
spiceprefix=X}
T {ITUNE diode, unit 4 of 4} 1620 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=MPT0
W=40
L=8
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
T {ITUNE/4 reference.
L=8 holds the copy error under 1 %
at 0.5 uA, large area for matching} 2120 478 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 640 0 0 {name=MPTC0
W=80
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
T {reference cascode.
W/L=160, 32 times the source: leaves
the source 0.2 V at 0.5 uA} 2120 618 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2020 770 0 0 {name=RT
W=0.69
L=17.5
model=res_high_po
spiceprefix=X
mult=1}
T {8.6 kohm: the cascode gate follows
ITUNE, 0.13 V below GIT at the top} 2120 748 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=MNTOC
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
model=nfet_01v8_lvt
spiceprefix=X}
T {ITUNE/4 cascode, same as MNTIC1} 2120 878 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1040 0 0 {name=MNTO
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
model=nfet_01v8
spiceprefix=X}
T {one unit: ITUNE/4} 2120 1018 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 500 0 0 {name=MPT1
W=40
L=8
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
T {ITUNE1 source, same as MPT0} 2620 478 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 640 0 0 {name=MPTC1
W=80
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
T {ITUNE1 cascode, same as MPTC0} 2620 618 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 500 0 0 {name=MPT2
W=40
L=8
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
T {ITUNE2 source, same as MPT0} 3120 478 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 640 0 0 {name=MPTC2
W=80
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
T {ITUNE2 cascode, same as MPTC0} 3120 618 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 500 0 0 {name=MPT3
W=40
L=8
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
T {ITUNE3 source, same as MPT0} 3620 478 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 640 0 0 {name=MPTC3
W=80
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
T {ITUNE3 cascode, same as MPTC0} 3620 618 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 500 0 0 {name=MPT4
W=40
L=8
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
T {ITUNE4 source, same as MPT0} 4120 478 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 640 0 0 {name=MPTC4
W=80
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
T {ITUNE4 cascode, same as MPTC0} 4120 618 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 500 0 0 {name=MPT5
W=40
L=8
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
T {ITUNE5 source, same as MPT0} 4620 478 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 640 0 0 {name=MPTC5
W=80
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
T {ITUNE5 cascode, same as MPTC0} 4620 618 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 5200 -300 0 0 {name=RCM1
W=0.69
L=77
model=res_high_po
spiceprefix=X
mult=1}
T {five equal 36 kohm units, VCM at 3/5.
10 uA at 1.8 V} 5300 -322 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 5200 -160 0 0 {name=RCM2
W=0.69
L=77
model=res_high_po
spiceprefix=X
mult=1}
T {divider unit 2, same as RCM1} 5300 -182 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 5200 -20 0 0 {name=RCM3
W=0.69
L=77
model=res_high_po
spiceprefix=X
mult=1}
T {divider unit 3, same as RCM1} 5300 -42 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 5200 120 0 0 {name=RCM4
W=0.69
L=77
model=res_high_po
spiceprefix=X
mult=1}
T {divider unit 4, same as RCM1} 5300 98 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 5200 260 0 0 {name=RCM5
W=0.69
L=77
model=res_high_po
spiceprefix=X
mult=1}
T {divider unit 5, same as RCM1} 5300 238 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 -20 0 0 {name=CCM model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {2 pF decoupling, 1.8 MHz
with the divider} 5800 -42 0 0 0.2 0.2 {layer=8}
C {devices/ipin.sym} -600 -380 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -600 -340 0 0 {name=p2 lab=ITUNE}
C {devices/opin.sym} -600 -300 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -600 -260 0 0 {name=p4 lab=VBPC}
C {devices/opin.sym} -600 -220 0 0 {name=p5 lab=VBNC}
C {devices/opin.sym} -600 -180 0 0 {name=p6 lab=ITUNE1}
C {devices/opin.sym} -600 -140 0 0 {name=p7 lab=ITUNE2}
C {devices/opin.sym} -600 -100 0 0 {name=p8 lab=ITUNE3}
C {devices/opin.sym} -600 -60 0 0 {name=p9 lab=ITUNE4}
C {devices/opin.sym} -600 -20 0 0 {name=p10 lab=ITUNE5}
C {devices/opin.sym} -600 20 0 0 {name=p11 lab=IBIAS1}
C {devices/opin.sym} -600 60 0 0 {name=p12 lab=IBIAS2}
C {devices/opin.sym} -600 100 0 0 {name=p13 lab=IBIAS3}
C {devices/opin.sym} -600 140 0 0 {name=p14 lab=IBIAS4}
C {devices/opin.sym} -600 180 0 0 {name=p15 lab=IBIAS5}
C {devices/iopin.sym} -600 220 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -600 260 0 0 {name=p17 lab=VSS}
