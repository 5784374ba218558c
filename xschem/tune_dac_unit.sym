v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tune_dac_unit.sym   symbol of the DAC unit cell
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
P 4 5 -120 -20 120 -20 120 180 -120 180 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBP dir=in}
L 4 -140 0 -120 0 {}
T {VBP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBC dir=in}
L 4 -140 20 -120 20 {}
T {VBC} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
L 4 120 0 140 0 {}
T {OUT} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=FEED dir=out}
L 4 120 20 140 20 {}
T {FEED} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=T dir=in}
L 4 -140 60 -120 60 {}
T {T} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=EN dir=in}
L 4 -140 80 -120 80 {}
T {EN} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=PREVB dir=in}
L 4 -140 100 -120 100 {}
T {PREVB} -115 94 0 0 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=SELB dir=out}
L 4 120 60 140 60 {}
T {SELB} 115 54 0 1 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=VDD dir=inout}
L 4 -140 140 -120 140 {}
T {VDD} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=VSS dir=inout}
L 4 -140 160 -120 160 {}
T {VSS} -115 154 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 120 -45 0 1 0.25 0.25 {}
