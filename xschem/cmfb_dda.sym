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
P 4 5 -120 -20 120 -20 120 160 -120 160 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=OUTP dir=in}
L 4 -140 0 -120 0 {}
T {OUTP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=OUTN dir=in}
L 4 -140 20 -120 20 {}
T {OUTN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VCM dir=in}
L 4 -140 40 -120 40 {}
T {VCM} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=CMO dir=out}
L 4 120 0 140 0 {}
T {CMO} 115 -6 0 1 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=IBIAS dir=in}
L 4 -140 80 -120 80 {}
T {IBIAS} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=VDD dir=inout}
L 4 -140 120 -120 120 {}
T {VDD} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=VSS dir=inout}
L 4 -140 140 -120 140 {}
T {VSS} -115 134 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 120 -45 0 1 0.25 0.25 {}
