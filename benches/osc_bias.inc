* ----------------------------------------------------------------------------
* osc_bias.inc   bias and master oscillator shared by the osc benches
* ----------------------------------------------------------------------------

* Parameters every including deck sets:
*   itv  tuning current of the filter before the first step, rngv  RANGE
*   ten  EN rising edge (negative: high from the start)
*   it1, t1, it2, t2  tuning current after each step and its time
*   kfix  1 holds the steering voltage at vcfix, for the small-signal run

.include build/netlist/tune_osc.wl.spice

Vdd  vdd  0 {vdd}
Vrng rng  0 {rngv}
Vbias bsup 0 3.3

* tuning current and its steps, each a 10 ns ramp
.func itune_at(t) {itv + (it1 - itv)*min(1, max(0, (t - t1)/10n))
+ + (it2 - it1)*min(1, max(0, (t - t2)/10n))}
Bit  bsup itune I = itune_at(time)
Iref bsup iref  10u

* EN with a 10 ns edge
Ben en 0 V = {vdd}*min(1, max(0, (time - ten)/10n))

* Filter bias with its five cells' copies on bench diodes, as in the ladder.
* The master's copies follow OSC_EN, which is the bench's EN, as in the
* tuned filter; the comparator's IBIAS8 goes to a bench diode.
XB iref itune rng 0 vcm vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 vdd 0 ise
+ en it6 it7 ib6 ib7 ib8 gib bias_gen
XMl1 it1 it1 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl2 it2 it2 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl3 it3 it3 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl4 it4 it4 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl5 it5 it5 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMm1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

* replica diode of ladder_rc on ISE; its gate is the series elements' VSE
XER ise ise 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1

* Master on its own supply, so that Vsup reads its current alone. Its four
* bias copies come from bias_gen's supply.
Vsup vdd vddm 0
XOSC it6 it7 ib6 ib7 vbpc vbnc rsel vcm ise en oscp oscn amp_ok vddm 0 tune_osc

* Holds the steering voltage for the small-signal run only; open in every
* transient (kfix = 0).
Bfix 0 xosc.vc I = {kfix}*1m*({vcfix} - v(xosc.vc))
