* derivedladder im3 bench
* ----------------------------------------------------------------------------
* im3.sp   two-tone intermodulation at the highest settings
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

* bench supplies and bias currents
Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
.param itv={itune_hi}
Iit   bsup itune {itv}
Iref  bsup iref  10u
Vrng  rng  0   1.8

* two 50 mV peak tones at 5 and 6 MHz, 2 kohm differential source
Vt1 dd mid dc 0 ac 1 sin(0 0.05 5meg)
Vt2 mid 0  dc 0 sin(0 0.05 6meg)
Esp sp vcm dd 0 0.5
Esn sn vcm dd 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k

* filter and ADC sampling load
XF  inp inn outp outn itune iref rng vcm vdd 0 derivedladder
* Seed every state node at the common mode, so that the operating point
* search starts on the working branch of the ladder.
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd} v(xf.v1p)={0.6*vdd} v(xf.v1n)={0.6*vdd}
.nodeset v(xf.i2p)={0.6*vdd} v(xf.i2n)={0.6*vdd} v(xf.v3p)={0.6*vdd} v(xf.v3n)={0.6*vdd}
Clp outp 0 1p
Cln outn 0 1p

.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let it_lo = itune_lo
let it_hi = itune_hi
let f_target = 14meg

* tuning current for a 14 MHz cut-off, by bisection in log(ITUNE)
let lo = ln(it_lo)
let hi = ln(it_hi)
alterparam itv = $&it_hi
reset
ac dec 50 1meg 100meg
let g = db(v(outp) - v(outn))
let gref = g[0] - 3
meas ac fc_top when g=gref cross=1
set fc_top_value = "$&fc_top"
destroy all
let it_14 = it_hi
if $fc_top_value > f_target
  let n = 0
  while n < 10
    let mid = (lo + hi) / 2
    let itm = exp(mid)
    alterparam itv = $&itm
    reset
    ac dec 50 1meg 100meg
    let g = db(v(outp) - v(outn))
    let gref = g[0] - 3
    meas ac fcm when g=gref cross=1
    set fcm_value = "$&fcm"
    destroy all
    if $fcm_value > f_target
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let it_14 = exp((lo + hi) / 2)
end
let fc_top_mhz = $fc_top_value / 1e6
echo "fc_top_mhz = $&fc_top_mhz"
let it_14_ua = it_14 * 1e6
echo "it_14mhz_ua = $&it_14_ua"

* branch current of the input cell at the 14 MHz setting
alterparam itv = $&it_14
reset
op
let branch_fc14 = @m.xf.xg1.x1.xmncp.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
echo "branch_fc14_ua = $&branch_fc14"
destroy all

* two-tone runs, the last microsecond of each is kept; the 14 MHz run is
* left out where the top setting itself is at or below 14 MHz
save outp outn
set runs = ( top fc14 )
let it_run = vector(2) * 0
let it_run[0] = it_hi
let it_run[1] = it_14
let run_count = 2
if it_14 >= it_hi
  let run_count = 1
end
let k = 0
foreach run $runs
  if k < run_count
    let itv = it_run[k]
    alterparam itv = $&itv
    reset
    tran 0.5n 3u 2u 0.5n
    linearize outp outn
    let vout = v(outp) - v(outn)
    wrdata im3_{$run}.dat vout
    destroy all
  end
  let k = k + 1
end
.endc
.end
