* derivedladder latch bench
* ----------------------------------------------------------------------------
* latch.sp   release from the latched DC states
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
.param itv={itune_hi} rngv=0 cmoff=0
.param ic1=1 ic2=1 ic3=1 ic4=1
.csparam vcm_nominal = {0.6 * vdd}
Iit   bsup itune {itv}
Iref  bsup iref  10u
Vrng  rng  0   {rngv}

* quiet 2 kohm source, its common mode moved by Vcmo
Vcmo vcms vcm dc {cmoff}
Rsp vcms inp 1k
Rsn vcms inn 1k

XF  inp inn outp outn itune iref rng 0 vcm vdd 0 derivedladder
Clp outp 0 1p
Cln outn 0 1p

* every state node held at a latched value for the initial point
.ic v(xf.v1p)={ic1} v(xf.v1n)={ic1} v(xf.i2p)={ic2} v(xf.i2n)={ic2}
.ic v(xf.v3p)={ic3} v(xf.v3n)={ic3} v(outp)={ic4} v(outn)={ic4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xf.v1p xf.v1n xf.i2p xf.i2n xf.v3p xf.v3n outp outn xf.vcmi

* latched states: a, node 3 low and node 2 high, met in the first cut at
* ss_cold; b, node 2 and the output low and node 3 high, met with the
* source common mode 100 mV low at ss_cold
set runs = ( hi_max_a hi_max_b hi_max_a_p50 hi_max_b_p50 hi_max_a_m50 hi_max_b_m50 lo_min_a lo_min_b )
let run_it = vector(8) * 0 + itune_hi
let run_it[6] = itune_lo
let run_it[7] = itune_lo
let run_rng = vector(8) * 0 + 1.8
let run_rng[6] = 0
let run_rng[7] = 0
let run_cm = vector(8) * 0
let run_cm[2] = 0.05
let run_cm[3] = 0.05
let run_cm[4] = -0.05
let run_cm[5] = -0.05
let state_a = vector(4) * 0
let state_a[0] = vcm_nominal
let state_a[1] = 1.5
let state_a[2] = 0.3
let state_a[3] = vcm_nominal
let state_b = vector(4) * 0
let state_b[0] = 0.89
let state_b[1] = 0.25
let state_b[2] = 1.56
let state_b[3] = 0.25

let k = 0
foreach name $runs
  let itv = run_it[k]
  let rngv = run_rng[k]
  let cmoff = run_cm[k]
  if k % 2 = 0
    let state = state_a
  else
    let state = state_b
  end
  let ic1 = state[0]
  let ic2 = state[1]
  let ic3 = state[2]
  let ic4 = state[3]
  alterparam itv = $&itv
  alterparam rngv = $&rngv
  alterparam cmoff = $&cmoff
  alterparam ic1 = $&ic1
  alterparam ic2 = $&ic2
  alterparam ic3 = $&ic3
  alterparam ic4 = $&ic4
  reset
  tran 20n 30u
  linearize
  let cm1 = (v(xf.v1p) + v(xf.v1n)) / 2
  let cm2 = (v(xf.i2p) + v(xf.i2n)) / 2
  let cm3 = (v(xf.v3p) + v(xf.v3n)) / 2
  let cm4 = (v(outp) + v(outn)) / 2
  let dm1 = v(xf.v1p) - v(xf.v1n)
  let dm2 = v(xf.i2p) - v(xf.i2n)
  let dm3 = v(xf.v3p) - v(xf.v3n)
  let dm4 = v(outp) - v(outn)
  let vcmi = v(xf.vcmi)
  wrdata latch_{$name}.dat cm1 cm2 cm3 cm4 dm1 dm2 dm3 dm4 vcmi
  destroy all
  let k = k + 1
end
.endc
.end
