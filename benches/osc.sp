* derivedladder master oscillator bench
* ----------------------------------------------------------------------------
* osc.sp   settled amplitude and frequency at the four range ends
* ----------------------------------------------------------------------------

* Each setting starts from a converged operating point with EN low, and EN
* rises at 0.2 us. The amplitude and frequency are read over 5 to 7 us.
*
* The frequency is compared with Gm / (2 pi C) of the same master from a
* small-signal run: an operating point with EN high and the steering
* voltage held at its mean over 5 to 7 us, then a 1 nA ac current into OSCP
* from 2 to 22 MHz. Node B obeys (s C + g) vB = -Gm7 vA, so
* Gm7 / C = omega / Im(-vA / vB) whatever the node's net loss g; the
* measurement reads it at the transient's own frequency.

.param itv=9.8u rngv=0 ten=0.2u it1=9.8u t1=1 it2=9.8u t2=1 kfix=0 vcfix=1.1
.include benches/osc_bias.inc
Iinj 0 oscp dc 0 ac 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* range ends at tt from the datasheet's tuning law
set settings = ( lo_min lo_max hi_min hi_max )
let it_set = vector(4)
let it_set[0] = 9.8u
let it_set[1] = 23.7u
let it_set[2] = 8.3u
let it_set[3] = 21.5u
let rng_set = vector(4) * 0
let rng_set[2] = 1.8
let rng_set[3] = 1.8
* about 80 points a period of each master frequency
let step_set = vector(4)
let step_set[0] = 3n
let step_set[1] = 1.6n
let step_set[2] = 1.6n
let step_set[3] = 0.8n

let k = 0
foreach name $settings
  let itv = it_set[k]
  let rngv = rng_set[k]
  let tstep = step_set[k]
  alterparam itv = $&itv
  alterparam it1 = $&itv
  alterparam it2 = $&itv
  alterparam rngv = $&rngv
  alterparam kfix = 0
  alterparam ten = 0.2u
  reset
  save oscp oscn xosc.bp xosc.bn amp_ok xosc.vc vsup#branch
  tran $&tstep 7u
  let va = v(oscp) - v(oscn)
  let vb = v(xosc.bp) - v(xosc.bn)
  let ok = v(amp_ok)
  let isup = i(vsup)
  wrdata osc_{$name}.dat va vb ok isup

* A failed measure leaves no vcmean in this plot, and the reads below then
* stop the run with an error.
  meas tran vcmean avg v(xosc.vc) from=5u to=7u
  set vcmean = $&vcmean
  destroy all

  alterparam vcfix = $vcmean
  alterparam kfix = 1
  alterparam ten = -1u
  reset
  ac lin 41 2meg 22meg
  let ra = -(v(oscp) - v(oscn)) / (v(xosc.bp) - v(xosc.bn))
  let fr = real(frequency)
  let rr = real(ra)
  let ri = imag(ra)
  wrdata osc_{$name}_ac.dat fr rr ri
  destroy all
  let k = k + 1
end
.endc
.end
