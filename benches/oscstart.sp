* derivedladder master oscillator start-up bench
* ----------------------------------------------------------------------------
* oscstart.sp   start from EN and from outputs forced apart
* ----------------------------------------------------------------------------

* The EN starts begin from a converged operating point with EN low, and EN
* rises at 0.5 us; the supply current before that is the power-down
* current. The forced starts begin from a converged operating point with EN
* high, in which the amplitude loop sits at its rail, and a 10 ns charge
* pulse at 50 ns moves OSCP up and OSCN down by about 0.15 V each.

.param itv=4u rngv=0 ten=0.5u it1=4u t1=1 it2=4u t2=1 kfix=0 vcfix=1.1 ipush=0
.include benches/osc_bias.inc
Ipp 0 oscp pulse(0 {ipush} 50n 1n 1n 8n 1)
Ipn oscn 0 pulse(0 {ipush} 50n 1n 1n 8n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* name, ITUNE, RANGE, EN edge, push current, time step, length
set runs = ( en4 en47 apart4 apart47 )
let it_set = vector(4)
let it_set[0] = 4u
let it_set[1] = 47u
let it_set[2] = 4u
let it_set[3] = 47u
let rng_set = vector(4) * 0
let rng_set[1] = 1.8
let rng_set[3] = 1.8
let en_set = vector(4)
let en_set[0] = 0.5u
let en_set[1] = 0.5u
let en_set[2] = -1u
let en_set[3] = -1u
* 60 uA for 9 ns is 0.54 pC, 0.15 V on a 3.6 pF side
let push_set = vector(4) * 0
let push_set[2] = 60u
let push_set[3] = 60u
let event_set = vector(4)
let event_set[0] = 0.5u
let event_set[1] = 0.5u
let event_set[2] = 50n
let event_set[3] = 50n
* about 60 points a period at the fastest corner of each current; every run
* goes on for 11 us after its event, so that an entry up to 10 us is seen to
* hold
let step_set = vector(4)
let step_set[0] = 8n
let step_set[1] = 1n
let step_set[2] = 8n
let step_set[3] = 1n
let stop_set = event_set + 11e-6

let k = 0
foreach name $runs
  let itv = it_set[k]
  let rngv = rng_set[k]
  let ten = en_set[k]
  let ipush = push_set[k]
  let event = event_set[k]
  let tstep = step_set[k]
  let tstop = stop_set[k]
  alterparam itv = $&itv
  alterparam it1 = $&itv
  alterparam it2 = $&itv
  alterparam rngv = $&rngv
  alterparam ten = $&ten
  alterparam ipush = $&ipush
  reset
  save oscp oscn amp_ok vdd vsup#branch
  tran $&tstep $&tstop
  let va = v(oscp) - v(oscn)
  let ok = v(amp_ok)
  let supply = v(vdd)
  let isup = i(vsup)
  let start = time * 0 + event_set[k]
  wrdata oscstart_{$name}.dat va ok supply isup start
  destroy all
  let k = k + 1
end
.endc
.end
