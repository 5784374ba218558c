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
P 4 5 -120 -20 120 -20 120 340 -120 340 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=INAP dir=in}
L 4 -140 0 -120 0 {}
T {INAP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=INAN dir=in}
L 4 -140 20 -120 20 {}
T {INAN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=INBP dir=in}
L 4 -140 40 -120 40 {}
T {INBP} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=INBN dir=in}
L 4 -140 60 -120 60 {}
T {INBN} -115 54 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=OUTP dir=out}
L 4 120 0 140 0 {}
T {OUTP} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
L 4 120 20 140 20 {}
T {OUTN} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=CMO dir=out}
L 4 120 60 140 60 {}
T {CMO} 115 54 0 1 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=CMC dir=in}
L 4 -140 100 -120 100 {}
T {CMC} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=ITUNE dir=in}
L 4 -140 140 -120 140 {}
T {ITUNE} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=IBIAS dir=in}
L 4 -140 160 -120 160 {}
T {IBIAS} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=RANGE dir=in}
L 4 -140 180 -120 180 {}
T {RANGE} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=PD dir=in}
L 4 -140 200 -120 200 {}
T {PD} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=VCM dir=in}
L 4 -140 220 -120 220 {}
T {VCM} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=VBPC dir=in}
L 4 -140 240 -120 240 {}
T {VBPC} -115 234 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=VBNC dir=in}
L 4 -140 260 -120 260 {}
T {VBNC} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=VDD dir=inout}
L 4 -140 300 -120 300 {}
T {VDD} -115 294 0 0 0.2 0.2 {}
B 5 -142.5 317.5 -137.5 322.5 {name=VSS dir=inout}
L 4 -140 320 -120 320 {}
T {VSS} -115 314 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 120 -45 0 1 0.25 0.25 {}
