v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bias_gen.sym   symbol of the bias generator
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 440 -120 440 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IREF dir=in}
L 4 -140 0 -120 0 {}
T {IREF} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ITUNE dir=in}
L 4 -140 20 -120 20 {}
T {ITUNE} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=RANGE dir=in}
L 4 -140 40 -120 40 {}
T {RANGE} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=PD dir=in}
L 4 -140 60 -120 60 {}
T {PD} -115 54 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VCM dir=out}
L 4 120 0 140 0 {}
T {VCM} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VBPC dir=out}
L 4 120 20 140 20 {}
T {VBPC} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VBNC dir=out}
L 4 120 40 140 40 {}
T {VBNC} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=RSEL dir=out}
L 4 120 60 140 60 {}
T {RSEL} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=PDOWN dir=out}
L 4 120 80 140 80 {}
T {PDOWN} 115 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=ITUNE1 dir=out}
L 4 120 100 140 100 {}
T {ITUNE1} 115 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=ITUNE2 dir=out}
L 4 120 120 140 120 {}
T {ITUNE2} 115 114 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=ITUNE3 dir=out}
L 4 120 140 140 140 {}
T {ITUNE3} 115 134 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=ITUNE4 dir=out}
L 4 120 160 140 160 {}
T {ITUNE4} 115 154 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=ITUNE5 dir=out}
L 4 120 180 140 180 {}
T {ITUNE5} 115 174 0 1 0.2 0.2 {}
B 5 137.5 197.5 142.5 202.5 {name=IBIAS1 dir=out}
L 4 120 200 140 200 {}
T {IBIAS1} 115 194 0 1 0.2 0.2 {}
B 5 137.5 217.5 142.5 222.5 {name=IBIAS2 dir=out}
L 4 120 220 140 220 {}
T {IBIAS2} 115 214 0 1 0.2 0.2 {}
B 5 137.5 237.5 142.5 242.5 {name=IBIAS3 dir=out}
L 4 120 240 140 240 {}
T {IBIAS3} 115 234 0 1 0.2 0.2 {}
B 5 137.5 257.5 142.5 262.5 {name=IBIAS4 dir=out}
L 4 120 260 140 260 {}
T {IBIAS4} 115 254 0 1 0.2 0.2 {}
B 5 137.5 277.5 142.5 282.5 {name=IBIAS5 dir=out}
L 4 120 280 140 280 {}
T {IBIAS5} 115 274 0 1 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=VDD dir=inout}
L 4 -140 260 -120 260 {}
T {VDD} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=VSS dir=inout}
L 4 -140 280 -120 280 {}
T {VSS} -115 274 0 0 0.2 0.2 {}
B 5 137.5 297.5 142.5 302.5 {name=ISE dir=out}
L 4 120 300 140 300 {}
T {ISE} 115 294 0 1 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=OSC_EN dir=in}
L 4 -140 300 -120 300 {}
T {OSC_EN} -115 294 0 0 0.2 0.2 {}
B 5 137.5 317.5 142.5 322.5 {name=ITUNE6 dir=out}
L 4 120 320 140 320 {}
T {ITUNE6} 115 314 0 1 0.2 0.2 {}
B 5 137.5 337.5 142.5 342.5 {name=ITUNE7 dir=out}
L 4 120 340 140 340 {}
T {ITUNE7} 115 334 0 1 0.2 0.2 {}
B 5 137.5 357.5 142.5 362.5 {name=IBIAS6 dir=out}
L 4 120 360 140 360 {}
T {IBIAS6} 115 354 0 1 0.2 0.2 {}
B 5 137.5 377.5 142.5 382.5 {name=IBIAS7 dir=out}
L 4 120 380 140 380 {}
T {IBIAS7} 115 374 0 1 0.2 0.2 {}
B 5 137.5 397.5 142.5 402.5 {name=IBIAS8 dir=out}
L 4 120 400 140 400 {}
T {IBIAS8} 115 394 0 1 0.2 0.2 {}
B 5 137.5 417.5 142.5 422.5 {name=GIB dir=out}
L 4 120 420 140 420 {}
T {GIB} 115 414 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 120 -45 0 1 0.25 0.25 {}
