* derivedladder supply bench
* ----------------------------------------------------------------------------
* supply.sp   supply current at the highest setting
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

* bench supplies and bias currents, high range highest tuning current
Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
Iit   bsup itune {itune_hi}
Iref  bsup iref  10u
Vrng  rng  0   {vdd}

* in-band tone, 50 mV peak, 2 kohm differential source
Vt1 dd 0 dc 0 sin(0 0.05 1meg)
Esp sp vcm dd 0 0.5
Esn sn vcm dd 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k

* filter and ADC sampling load
XF  inp inn outp outn itune iref rng 0 vcm vdd 0 derivedladder
* Seed every state node at the common mode, so that the operating point
* search starts on the working branch of the ladder.
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd} v(xf.v1p)={0.6*vdd} v(xf.v1n)={0.6*vdd}
.nodeset v(xf.i2p)={0.6*vdd} v(xf.i2n)={0.6*vdd} v(xf.v3p)={0.6*vdd} v(xf.v3n)={0.6*vdd}
Clp outp 0 1p
Cln outn 0 1p

.control
set num_threads=1
save vdd#branch
tran 2n 3u
meas tran idd_avg avg i(vdd) from=1u to=3u
let idd_hi_max_ma = abs(idd_avg) * 1e3
echo "idd_hi_max_ma = $&idd_hi_max_ma"
.endc
.end
