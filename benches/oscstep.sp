* derivedladder master oscillator ITUNE step bench
* ----------------------------------------------------------------------------
* oscstep.sp   amplitude and frequency after search steps of ITUNE
* ----------------------------------------------------------------------------

* From a converged operating point with EN low, EN rises at 0.2 us with
* ITUNE at 24 uA in the low range. At 6 us ITUNE steps 2:1 down to 12 uA,
* and at 26 us 1.5:1 up to 18 uA, as search steps of the tuning loop move
* it. 20 us between steps hold the logic's longest settle time and a short
* count window.
*
* Each new current then gets the small-signal run of the osc bench, with
* the steering voltage held at its mean over the last microsecond before
* the next step or the end.

.param itv=24u rngv=0 ten=0.2u it1=12u t1=6u it2=18u t2=26u kfix=0 vcfix=1.1
.include benches/osc_bias.inc
Iinj 0 oscp dc 0 ac 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* about 80 points a period at the fastest corner
save oscp oscn xosc.bp xosc.bn amp_ok xosc.vc
tran 2n 46u
let va = v(oscp) - v(oscn)
let ok = v(amp_ok)
let down = time * 0 + 6u
let up = time * 0 + 26u
wrdata oscstep.dat va ok down up

* A failed measure leaves no vector in this plot, and the reads below then
* stop the run with an error.
meas tran vcdown avg v(xosc.vc) from=25u to=26u
meas tran vcup avg v(xosc.vc) from=45u to=46u
set vcdown = $&vcdown
set vcup = $&vcup
destroy all

* small-signal runs at 12 and 18 uA
alterparam kfix = 1
alterparam ten = -1u

alterparam itv = 12u
alterparam it1 = 12u
alterparam it2 = 12u
alterparam vcfix = $vcdown
reset
ac lin 41 2meg 22meg
let ra = -(v(oscp) - v(oscn)) / (v(xosc.bp) - v(xosc.bn))
let fr = real(frequency)
let rr = real(ra)
let ri = imag(ra)
wrdata oscstep_down_ac.dat fr rr ri
destroy all

alterparam itv = 18u
alterparam it1 = 18u
alterparam it2 = 18u
alterparam vcfix = $vcup
reset
ac lin 41 2meg 22meg
let ra = -(v(oscp) - v(oscn)) / (v(xosc.bp) - v(xosc.bn))
let fr = real(frequency)
let rr = real(ra)
let ri = imag(ra)
wrdata oscstep_up_ac.dat fr rr ri
.endc
.end
