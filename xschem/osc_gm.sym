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
P 4 5 -120 -20 120 -20 120 200 -120 200 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=P dir=inout}
L 4 -140 0 -120 0 {}
T {P} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=N dir=inout}
L 4 -140 20 -120 20 {}
T {N} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IT dir=in}
L 4 -140 40 -120 40 {}
T {IT} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ITB dir=in}
L 4 -140 60 -120 60 {}
T {ITB} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=ND dir=in}
L 4 -140 80 -120 80 {}
T {ND} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=NDB dir=in}
L 4 -140 100 -120 100 {}
T {NDB} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=NL dir=in}
L 4 -140 120 -120 120 {}
T {NL} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=NLB dir=in}
L 4 -140 140 -120 140 {}
T {NLB} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=VDD dir=inout}
L 4 -140 160 -120 160 {}
T {VDD} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=VSS dir=inout}
L 4 -140 180 -120 180 {}
T {VSS} -115 174 0 0 0.2 0.2 {}
T {@symname} -60 170 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
