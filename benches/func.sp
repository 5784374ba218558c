* derivedladder func bench
* ----------------------------------------------------------------------------
* func.sp   in-band and out-of-band tones across a range change
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

* bench supplies and bias currents, low range lowest tuning current
Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
Iit   bsup itune {itune_lo}
Iref  bsup iref  10u

* RANGE from a CMOS driver, 2 ns edge at 5 us
Vrng  rngs 0   pwl(0 0 5u 0 5.002u {vdd})
Rrng  rngs rng 1k

* 1 MHz in band and 40 MHz out of band, 50 mV peak each, 2 kohm differential source
Vt1 dd mid dc 0 sin(0 0.05 1meg)
Vt2 mid 0  dc 0 sin(0 0.05 40meg)
Esp sp vcm dd 0 0.5
Esn sn vcm dd 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k

* filter and ADC sampling load
XF  inp inn outp outn itune iref rng vcm vdd 0 derivedladder
* Seed every state node at the common mode, so that the operating point
* search starts on the working branch of the ladder.
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd} v(xf.v1p)={0.6*vdd} v(xf.v1n)={0.6*vdd}
.nodeset v(xf.i2p)={0.6*vdd} v(xf.i2n)={0.6*vdd} v(xf.v3p)={0.6*vdd} v(xf.v3n)={0.6*vdd}
Clp outp 0 1p
Cln outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dd outp outn
tran 0.5n 9u 2u 0.5n
linearize dd outp outn
let vin = v(dd)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata func.dat vin vout vcm
.endc
.end
