v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 240 -120 240 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ITUNE6 dir=in}
L 4 -140 0 -120 0 {}
T {ITUNE6} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ITUNE7 dir=in}
L 4 -140 20 -120 20 {}
T {ITUNE7} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IBIAS6 dir=in}
L 4 -140 40 -120 40 {}
T {IBIAS6} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=IBIAS7 dir=in}
L 4 -140 60 -120 60 {}
T {IBIAS7} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VBPC dir=in}
L 4 -140 80 -120 80 {}
T {VBPC} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=VBNC dir=in}
L 4 -140 100 -120 100 {}
T {VBNC} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=RANGE dir=in}
L 4 -140 120 -120 120 {}
T {RANGE} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=VCMI dir=in}
L 4 -140 140 -120 140 {}
T {VCMI} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=VSE dir=in}
L 4 -140 160 -120 160 {}
T {VSE} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=EN dir=in}
L 4 -140 180 -120 180 {}
T {EN} -115 174 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=OSCP dir=out}
L 4 120 0 140 0 {}
T {OSCP} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=OSCN dir=out}
L 4 120 20 140 20 {}
T {OSCN} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=AMP_OK dir=out}
L 4 120 40 140 40 {}
T {AMP_OK} 115 34 0 1 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=VDD dir=inout}
L 4 -140 200 -120 200 {}
T {VDD} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=VSS dir=inout}
L 4 -140 220 -120 220 {}
T {VSS} -115 214 0 0 0.2 0.2 {}
T {@symname} -60 210 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
