* derivedladder tuning bench
* ----------------------------------------------------------------------------
* tuning.sp   cut-off against ITUNE in both ranges
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

* bench supplies and bias currents
Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
.param itv={itune_hi} rngv=0
Iit   bsup itune {itv}
Iref  bsup iref  10u
Vrng  rng  0   {rngv}

* 2 kohm differential source at the filter's common mode
Vsp sp vcm dc 0 ac 0.5
Vsn sn vcm dc 0 ac -0.5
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
set wr_singlescale
set wr_vecnames
save outp outn

* ITUNE points, the same in both ranges. The tags are quoted because
* foreach turns a bare 4u0 into the number 4e-06, which names the file.
set ranges = ( lo hi )
set points = ( "4u0" "5u5" "7u5" "10u0" "14u0" "20u0" "28u0" "40u0" "50u0" "60u0" )
compose it_set values 4u 5.5u 7.5u 10u 14u 20u 28u 40u 50u 60u
let rng_set = vector(2) * 0
let rng_set[1] = 1.8

let r = 0
foreach range $ranges
  let rngv = rng_set[r]
  alterparam rngv = $&rngv
  let k = 0
  foreach point $points
    let itv = it_set[k]
    alterparam itv = $&itv
    reset
    ac dec 50 10k 1g
    let gain_db = db(v(outp) - v(outn))
    wrdata tuning_{$range}_{$point}.dat gain_db
    destroy all
    let k = k + 1
  end
  let r = r + 1
end
.endc
.end
