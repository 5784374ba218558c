* derivedladder ac bench
* ----------------------------------------------------------------------------
* ac.sp   cut-off, ripple and stop band at the four settings
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

* bench supplies and bias currents
Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
.param itv={itune_hi} rngv=0 cmoff=0
Iit   bsup itune {itv}
Iref  bsup iref  10u
Vrng  rng  0   {rngv}

* 2 kohm differential source at the filter's common mode, which Vcmo can move
Vcmo vcms vcm dc {cmoff}
Vsp sp vcms dc 0 ac 0.5
Vsn sn vcms dc 0 ac -0.5
Rsp sp inp 1k
Rsn sn inn 1k

* filter and ADC sampling load
XF  inp inn outp outn itune iref rng 0 vcm vdd 0 derivedladder
* Seed every state node at the common mode for ngspice's first Newton
* attempt; gmin stepping drops the seeds, and the common-mode guide keeps it
* on the working branch of the ladder (cm_guide.inc).
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd} v(xf.v1p)={0.6*vdd} v(xf.v1n)={0.6*vdd}
.nodeset v(xf.i2p)={0.6*vdd} v(xf.i2n)={0.6*vdd} v(xf.v3p)={0.6*vdd} v(xf.v3n)={0.6*vdd}
.include benches/cm_guide.inc
Clp outp 0 1p
Cln outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* tuning endpoints, one pair for every corner
let it_lo = itune_lo
let it_hi = itune_hi
let range_hi = 1.8
set settings = ( lo_min lo_max hi_min hi_max )
let it_set = vector(4) * 0
let it_set[0] = it_lo
let it_set[1] = it_hi
let it_set[2] = it_lo
let it_set[3] = it_hi
let rng_set = vector(4) * 0
let rng_set[2] = range_hi
let rng_set[3] = range_hi

let k = 0
foreach name $settings
  let itv = it_set[k]
  let rngv = rng_set[k]
  alterparam itv = $&itv
  alterparam rngv = $&rngv
  reset
  ac dec 100 10k 1g
  let guide = abs(@bcmg1p[i]) + abs(@bcmg2p[i]) + abs(@bcmg3p[i]) + abs(@bcmg4p[i])
  if guide > 0
    echo "note: no working state within the common-mode guide at $name; run again without it"
    alterparam guide_on = 0
    reset
    ac dec 100 10k 1g
    alterparam guide_on = 1
  end
  let gain_db = db(v(outp) - v(outn))
  wrdata ac_{$name}.dat gain_db
  destroy all
  let k = k + 1
end

let span = it_hi / it_lo
echo "tune_span_lo = $&span"
echo "tune_span_hi = $&span"
.endc
.end
