* derivedladder power-down bench
* ----------------------------------------------------------------------------
* pd.sp   supply current in power-down and wake-up
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

* bench supplies and bias currents stay on through power-down
Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
Iit   bsup itune {itune_hi}
Iref  bsup iref  10u
Vrng  rng  0   {vdd}

* PD high for 8 us from pd_rise, 1 ns edges through 1 kohm
.param pd_rise=4u
.param ic1=1 ic2=1 ic3=1 ic4=1
.csparam vcm_nominal = {0.6 * vdd}
Vpd   pds  0   pwl(0 0 {pd_rise} 0 {pd_rise + 1n} {vdd} {pd_rise + 8u} {vdd} {pd_rise + 8u + 1n} 0)
Rpd   pds  pd  1k

* in-band tone, 50 mV peak, 2 kohm differential source around the VCM pin
Vt1 dd 0 dc 0 sin(0 0.05 1meg)
Esp sp vcm dd 0 0.5
Esn sn vcm dd 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k

* filter and ADC sampling load
XF  inp inn outp outn itune iref rng pd vcm vdd 0 derivedladder
Clp outp 0 1p
Cln outn 0 1p

* every state node held for the initial point: at the common mode for the
* working state, or at one of the latch bench's latched states
.ic v(xf.v1p)={ic1} v(xf.v1n)={ic1} v(xf.i2p)={ic2} v(xf.i2n)={ic2}
.ic v(xf.v3p)={ic3} v(xf.v3n)={ic3} v(outp)={ic4} v(outn)={ic4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn pd vdd#branch

* The working run enters power-down after 4 us of operation. The latched
* runs enter it at 0.2 us, before either state can release by itself.
set runs = ( working latch_a latch_b )
let run_rise = vector(3) * 0 + 0.2e-6
let run_rise[0] = 4e-6
let state = vector(12) * 0 + vcm_nominal
let state[5] = 1.5
let state[6] = 0.3
let state[8] = 0.89
let state[9] = 0.25
let state[10] = 1.56
let state[11] = 0.25

let k = 0
foreach name $runs
  let rise = run_rise[k]
  let ic1 = state[4 * k]
  let ic2 = state[4 * k + 1]
  let ic3 = state[4 * k + 2]
  let ic4 = state[4 * k + 3]
  alterparam pd_rise = $&rise
  alterparam ic1 = $&ic1
  alterparam ic2 = $&ic2
  alterparam ic3 = $&ic3
  alterparam ic4 = $&ic4
  reset
  let stop = rise + 18e-6
  tran 10n $&stop
  linearize outp outn pd vdd#branch
  let vout = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let vpd = v(pd)
  let idd = -i(vdd)
  wrdata pd_{$name}.dat vout vcm vpd idd
  destroy all
  let k = k + 1
end
.endc
.end
