* derivedladder accm bench
* ----------------------------------------------------------------------------
* accm.sp   cut-off and ripple with the source common mode moved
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

* copy of node 1's series element, read in place of the drawn device
.include benches/sense.inc
Xelement xf.xl.b1p xf.ise copy_element

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* tuning endpoints, one pair for every corner
let it_lo = itune_lo
let it_hi = itune_hi
let range_hi = 1.8
set settings = ( lo_min hi_max )
let it_set = vector(2) * 0
let it_set[0] = it_lo
let it_set[1] = it_hi
let rng_set = vector(2) * 0
let rng_set[1] = range_hi

* nominal runs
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

* source common mode moved 50 and 100 mV each way at the lowest and the
* highest setting, written for the post script
set cm_settings = ( lo_min hi_max )
set cm_tags = ( p50 m50 p100 m100 )
let cm_it = vector(2) * 0
let cm_it[0] = it_lo
let cm_it[1] = it_hi
let cm_rng = vector(2) * 0
let cm_rng[1] = range_hi
let cm_offsets = vector(4) * 0
let cm_offsets[0] = 0.05
let cm_offsets[1] = -0.05
let cm_offsets[2] = 0.1
let cm_offsets[3] = -0.1

let k = 0
foreach name $cm_settings
  let j = 0
  foreach tag $cm_tags
    let itv = cm_it[k]
    let rngv = cm_rng[k]
    let offset = cm_offsets[j]
    alterparam itv = $&itv
    alterparam rngv = $&rngv
    alterparam cmoff = $&offset
    reset
    ac dec 100 10k 1g
    let guide = abs(@bcmg1p[i]) + abs(@bcmg2p[i]) + abs(@bcmg3p[i]) + abs(@bcmg4p[i])
    if guide > 0
      echo "note: no working state within the common-mode guide at $name $tag; run again without it"
      alterparam guide_on = 0
      reset
      ac dec 100 10k 1g
      alterparam guide_on = 1
    end
    let gain_db = db(v(outp) - v(outn))
    wrdata ac_cm_{$name}_{$tag}.dat gain_db
    destroy all
    let j = j + 1
  end
  let k = k + 1
end

* series-element gate and margin of the element below saturation, source
* common mode 75 mV low and 100 mV high, at the lowest and highest setting
set se_tags = ( m75 p100 )
let se_offsets = vector(2) * 0
let se_offsets[0] = -0.075
let se_offsets[1] = 0.1
let se_least = 1e3
let k = 0
foreach name $cm_settings
  let j = 0
  foreach tag $se_tags
    let itv = cm_it[k]
    let rngv = cm_rng[k]
    let offset = se_offsets[j]
    alterparam itv = $&itv
    alterparam rngv = $&rngv
    alterparam cmoff = $&offset
    reset
    op
    let guide = abs(@bcmg1p[i]) + abs(@bcmg2p[i]) + abs(@bcmg3p[i]) + abs(@bcmg4p[i])
    if guide > 0
      echo "note: no working state within the common-mode guide at $name $tag; run again without it"
      alterparam guide_on = 0
      reset
      op
      alterparam guide_on = 1
    end
    let se_gate = v(xf.ise)
    let se_vds = abs(v(xf.xl.b1p))
    let se_vdsat = @m.xelement.xm.msky130_fd_pr__nfet_01v8[vdsat]
    let se_margin = 1e3 * (se_vdsat - se_vds)
    echo "se_gate_{$name}_{$tag}_v = $&se_gate"
    echo "se_margin_{$name}_{$tag}_mv = $&se_margin"
    set se_text = "$&se_margin"
    destroy all
    let se_value = $se_text
    if se_value < se_least
      let se_least = se_value
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "se_triode_margin_mv = $&se_least"

alterparam cmoff = 0
alterparam itv = $&it_hi
alterparam rngv = $&range_hi
reset

* source common mode moved by 20 mV each way at the highest setting; a run
* whose gain is lost, or that never falls 3 dB, counts as a 100 % shift
let fc_cm = vector(3) * 0
let offsets = vector(3) * 0
let offsets[1] = 0.02
let offsets[2] = -0.02
let k = 0
while k < 3
  let offset = offsets[k]
  alterparam cmoff = $&offset
  reset
  ac dec 100 1meg 100meg
  let guide = abs(@bcmg1p[i]) + abs(@bcmg2p[i]) + abs(@bcmg3p[i]) + abs(@bcmg4p[i])
  if guide > 0
    echo "note: no working state within the common-mode guide at the offset of $&offset V; run again without it"
    alterparam guide_on = 0
    reset
    ac dec 100 1meg 100meg
    alterparam guide_on = 1
  end
  let g = db(v(outp) - v(outn))
  let f = frequency
  let gref = g[0] - 3
  let n = length(g)
  let i = 1
  let fc_found = 0
  while i < n
    if g[i] < gref
      let ratio = (gref - g[i-1]) / (g[i] - g[i-1])
      let fc_found = real(f[i-1]) * exp(ratio * ln(real(f[i]) / real(f[i-1])))
      let i = n
    end
    let i = i + 1
  end
  if g[0] < -6
    let fc_found = 0
  end
  set fc_value = "$&fc_found"
  destroy all
  let fc_cm[k] = $fc_value
  let k = k + 1
end
alterparam cmoff = 0
reset
let shift = 100
if fc_cm[0] > 0
  if fc_cm[1] > 0
    if fc_cm[2] > 0
      let shifts = abs(fc_cm - fc_cm[0]) / fc_cm[0]
      let shift = 100 * vecmax(shifts)
    end
  end
end
echo "fc_cm_shift_pct = $&shift"

.endc
.end
