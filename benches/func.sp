* derivedladder func bench
* ----------------------------------------------------------------------------
* func.sp   in-band and out-of-band tones across a range change
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc
.include benches/sense.inc

* bench supplies and bias currents, low range lowest tuning current
Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
Iit   bsup itune {itune_lo}
Iref  bsup iref  10u

* RANGE from a CMOS driver, 2 ns edge at 5 us; rng_first sets the level
* before the edge, as a share of VDD, for the rest runs
.param rng_first=0
Vrng  rngs 0   pwl(0 {rng_first*vdd} 5u {rng_first*vdd} 5.002u {vdd})
Rrng  rngs rng 1k

* 1 MHz in band at 50 mV peak and 40 MHz out of band at 100 mV peak,
* differential, from a 2 kohm differential source
Vt1 dd mid dc 0 sin(0 0.05 1meg)
Vt2 mid 0  dc 0 sin(0 0.1 40meg)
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

* device copies read in place of the drawn devices
.include benches/ladder_copies.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cells = ( xg1 xg2 xg3 xg4 xg5 )
set folds = ( xg1_pcp xg1_pcn xg2_pcp xg2_pcn xg3_pcp xg3_pcn xg4_pcp xg4_pcn xg5_pcp xg5_pcn )

* rest current of every folding cascode in each range
let level = 0
foreach range lo hi
  alterparam rng_first = $&level
  reset
  op
  foreach cell $cells
    let {$cell}_pcp = @m.xfold_{$cell}_p.xm.msky130_fd_pr__pfet_01v8_lvt[id]
    let {$cell}_pcn = @m.xfold_{$cell}_n.xm.msky130_fd_pr__pfet_01v8_lvt[id]
  end
  let point = 0
  setscale point
  wrdata fold_rest_{$range}.dat $folds
  destroy all
  let level = 1
end

* run across the RANGE edge, on a 1 ns step (40 MHz at 25 points a period);
* a 0.5 ns step moved pass and reject by under 0.1 dB at tt and read the
* RANGE-edge dip of the folding current 1 point deeper
alterparam rng_first = 0
reset
save dd outp outn
foreach cell $cells
  save @m.xfold_{$cell}_p.xm.msky130_fd_pr__pfet_01v8_lvt[id]
  save @m.xfold_{$cell}_n.xm.msky130_fd_pr__pfet_01v8_lvt[id]
end
tran 1n 9u 2u 1n
foreach cell $cells
  let {$cell}_pcp = @m.xfold_{$cell}_p.xm.msky130_fd_pr__pfet_01v8_lvt[id]
  let {$cell}_pcn = @m.xfold_{$cell}_n.xm.msky130_fd_pr__pfet_01v8_lvt[id]
end
wrdata fold_func.dat $folds
linearize dd outp outn
let vin = v(dd)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata func.dat vin vout vcm
.endc
.end
