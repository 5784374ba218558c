v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tune_dac.sym   symbol of the tuning DAC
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
P 4 5 -120 -20 120 -20 120 620 -120 620 -120 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VBP dir=in}
L 4 -140 0 -120 0 {}
T {VBP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBC dir=in}
L 4 -140 20 -120 20 {}
T {VBC} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=IOUT dir=out}
L 4 120 0 140 0 {}
T {IOUT} 115 -6 0 1 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=EN dir=in}
L 4 -140 60 -120 60 {}
T {EN} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=T14 dir=in}
L 4 -140 100 -120 100 {}
T {T14} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=T13 dir=in}
L 4 -140 120 -120 120 {}
T {T13} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=T12 dir=in}
L 4 -140 140 -120 140 {}
T {T12} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=T11 dir=in}
L 4 -140 160 -120 160 {}
T {T11} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=T10 dir=in}
L 4 -140 180 -120 180 {}
T {T10} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=T9 dir=in}
L 4 -140 200 -120 200 {}
T {T9} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=T8 dir=in}
L 4 -140 220 -120 220 {}
T {T8} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=T7 dir=in}
L 4 -140 240 -120 240 {}
T {T7} -115 234 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=T6 dir=in}
L 4 -140 260 -120 260 {}
T {T6} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=T5 dir=in}
L 4 -140 280 -120 280 {}
T {T5} -115 274 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=T4 dir=in}
L 4 -140 300 -120 300 {}
T {T4} -115 294 0 0 0.2 0.2 {}
B 5 -142.5 317.5 -137.5 322.5 {name=T3 dir=in}
L 4 -140 320 -120 320 {}
T {T3} -115 314 0 0 0.2 0.2 {}
B 5 -142.5 337.5 -137.5 342.5 {name=T2 dir=in}
L 4 -140 340 -120 340 {}
T {T2} -115 334 0 0 0.2 0.2 {}
B 5 -142.5 357.5 -137.5 362.5 {name=T1 dir=in}
L 4 -140 360 -120 360 {}
T {T1} -115 354 0 0 0.2 0.2 {}
B 5 -142.5 377.5 -137.5 382.5 {name=T0 dir=in}
L 4 -140 380 -120 380 {}
T {T0} -115 374 0 0 0.2 0.2 {}
B 5 -142.5 417.5 -137.5 422.5 {name=B6 dir=in}
L 4 -140 420 -120 420 {}
T {B6} -115 414 0 0 0.2 0.2 {}
B 5 -142.5 437.5 -137.5 442.5 {name=B5 dir=in}
L 4 -140 440 -120 440 {}
T {B5} -115 434 0 0 0.2 0.2 {}
B 5 -142.5 457.5 -137.5 462.5 {name=B4 dir=in}
L 4 -140 460 -120 460 {}
T {B4} -115 454 0 0 0.2 0.2 {}
B 5 -142.5 477.5 -137.5 482.5 {name=B3 dir=in}
L 4 -140 480 -120 480 {}
T {B3} -115 474 0 0 0.2 0.2 {}
B 5 -142.5 497.5 -137.5 502.5 {name=B2 dir=in}
L 4 -140 500 -120 500 {}
T {B2} -115 494 0 0 0.2 0.2 {}
B 5 -142.5 517.5 -137.5 522.5 {name=B1 dir=in}
L 4 -140 520 -120 520 {}
T {B1} -115 514 0 0 0.2 0.2 {}
B 5 -142.5 537.5 -137.5 542.5 {name=B0 dir=in}
L 4 -140 540 -120 540 {}
T {B0} -115 534 0 0 0.2 0.2 {}
B 5 -142.5 577.5 -137.5 582.5 {name=VDD dir=inout}
L 4 -140 580 -120 580 {}
T {VDD} -115 574 0 0 0.2 0.2 {}
B 5 -142.5 597.5 -137.5 602.5 {name=VSS dir=inout}
L 4 -140 600 -120 600 {}
T {VSS} -115 594 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 120 -45 0 1 0.25 0.25 {}
