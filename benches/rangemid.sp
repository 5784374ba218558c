* derivedladder rangemid bench
* ----------------------------------------------------------------------------
* rangemid.sp   start-up with RANGE held at mid-supply
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

* supply ramps in 1 us; the bench's reference currents come up with it,
* because ideal currents into unpowered nodes leave no initial solution
Vdd   vdd  0   pwl(0 0 1u {vdd})
Vbias bsup 0   pwl(0 0 1u 3.3)
Iit   bsup itune pwl(0 0 1u {itune_hi})
Iref  bsup iref  pwl(0 0 1u 10u)
* RANGE follows the supply at half its level, so it sits between the
* Schmitt thresholds from the first moment
Vrng  rng  0   pwl(0 0 1u {vdd / 2})

* in-band tone, 50 mV peak, from t = 0
Vt1 dd 0 dc 0 sin(0 0.05 1meg)
Esp sp vcm dd 0 0.5
Esn sn vcm dd 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k

* filter and ADC sampling load
XF  inp inn outp outn itune iref rng 0 vcm vdd 0 derivedladder
Clp outp 0 1p
Cln outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
* 10 ns step, 100 points a period of the tone; a 2 ns step gave the same
* settling time within 0.01 us at tt
tran 10n 24u 0 10n uic
linearize outp outn
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata startup.dat vout vcm
.endc
.end
