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
P 4 5 -120 -20 120 -20 120 180 -120 180 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=SAP dir=in}
L 4 -140 0 -120 0 {}
T {SAP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=SAN dir=in}
L 4 -140 20 -120 20 {}
T {SAN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=SBP dir=in}
L 4 -140 40 -120 40 {}
T {SBP} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=SBN dir=in}
L 4 -140 60 -120 60 {}
T {SBN} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=RP dir=in}
L 4 -140 80 -120 80 {}
T {RP} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=RN dir=in}
L 4 -140 100 -120 100 {}
T {RN} -115 94 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=P dir=out}
L 4 120 0 140 0 {}
T {P} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=Q dir=out}
L 4 120 20 140 20 {}
T {Q} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=G dir=in}
L 4 -140 120 -120 120 {}
T {G} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=VDD dir=inout}
L 4 -140 140 -120 140 {}
T {VDD} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=VSS dir=inout}
L 4 -140 160 -120 160 {}
T {VSS} -115 154 0 0 0.2 0.2 {}
T {@symname} -60 150 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
