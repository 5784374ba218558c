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
P 4 5 -120 -20 120 -20 120 260 -120 260 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=V1P dir=inout}
L 4 -140 0 -120 0 {}
T {V1P} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=V1N dir=inout}
L 4 -140 20 -120 20 {}
T {V1N} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=I2P dir=inout}
L 4 -140 60 -120 60 {}
T {I2P} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=I2N dir=inout}
L 4 -140 80 -120 80 {}
T {I2N} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=V3P dir=inout}
L 4 -140 120 -120 120 {}
T {V3P} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=V3N dir=inout}
L 4 -140 140 -120 140 {}
T {V3N} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=OUTP dir=inout}
L 4 -140 180 -120 180 {}
T {OUTP} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=OUTN dir=inout}
L 4 -140 200 -120 200 {}
T {OUTN} -115 194 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=INP dir=in}
L 4 120 0 140 0 {}
T {INP} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=INN dir=in}
L 4 120 20 140 20 {}
T {INN} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VCMI dir=out}
L 4 120 60 140 60 {}
T {VCMI} 115 54 0 1 0.2 0.2 {}
B 5 137.5 237.5 142.5 242.5 {name=VSS dir=inout}
L 4 120 240 140 240 {}
T {VSS} 115 234 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=ISE dir=in}
L 4 120 100 140 100 {}
T {ISE} 115 94 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 120 -45 0 1 0.25 0.25 {}
