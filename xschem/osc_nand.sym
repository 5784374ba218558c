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
P 4 5 -120 -20 120 -20 120 80 -120 80 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=A dir=in}
L 4 -140 0 -120 0 {}
T {A} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=B dir=in}
L 4 -140 20 -120 20 {}
T {B} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=Y dir=out}
L 4 120 0 140 0 {}
T {Y} 115 -6 0 1 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VDD dir=inout}
L 4 -140 40 -120 40 {}
T {VDD} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VSS dir=inout}
L 4 -140 60 -120 60 {}
T {VSS} -115 54 0 0 0.2 0.2 {}
T {@symname} -60 50 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
