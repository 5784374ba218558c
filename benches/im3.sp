* derivedladder im3 bench
* ----------------------------------------------------------------------------
* im3.sp   two-tone intermodulation at the highest settings
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc
.include benches/sense.inc

* bench supplies and bias currents
Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
.param itv={itune_hi}
Iit   bsup itune {itv}
Iref  bsup iref  10u
Vrng  rng  0   1.8

* Two 50 mV peak tones at 5 and 6 MHz from a 2 kohm differential source.
* The blocker run sets the tones to zero and the 40 MHz blocker to 100 mV
* peak differential.
.param tone=0.05 blocker=0
Vt1 dd   mid  dc 0 ac 1 sin(0 {tone} 5meg)
Vt2 mid  mid2 dc 0 sin(0 {tone} 6meg)
Vt3 mid2 0    dc 0 sin(0 {blocker} 40meg)
Esp sp vcm dd 0 0.5
Esn sn vcm dd 0 -0.5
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

* device copies read in place of the drawn devices
.include benches/ladder_copies.inc

.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set cells = ( xg1 xg2 xg3 xg4 xg5 )
set tails = ( xg1_taa xg1_tab xg1_tba xg1_tbb xg2_taa xg2_tab xg2_tba xg2_tbb xg3_taa xg3_tab xg3_tba xg3_tbb xg4_taa xg4_tab xg4_tba xg4_tbb xg5_taa xg5_tab xg5_tba xg5_tbb )
set folds = ( xg1_pcp xg1_pcn xg2_pcp xg2_pcn xg3_pcp xg3_pcn xg4_pcp xg4_pcn xg5_pcp xg5_pcn )

let it_lo = itune_lo
let it_hi = itune_hi
let f_target = 14meg

* tuning current for a 14 MHz cut-off, by bisection in log(ITUNE)
let lo = ln(it_lo)
let hi = ln(it_hi)
alterparam itv = $&it_hi
reset
ac dec 50 1meg 100meg
let guide = abs(@bcmg1p[i]) + abs(@bcmg2p[i]) + abs(@bcmg3p[i]) + abs(@bcmg4p[i])
if guide > 0
  echo "note: no working state within the common-mode guide at the highest setting; this run and the rest go without it"
  alterparam guide_on = 0
  reset
  ac dec 50 1meg 100meg
end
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
    let guide = abs(@bcmg1p[i]) + abs(@bcmg2p[i]) + abs(@bcmg3p[i]) + abs(@bcmg4p[i])
    if guide > 0
      echo "note: no working state within the common-mode guide at ITUNE $&itm A; this run and the rest go without it"
      alterparam guide_on = 0
      reset
      ac dec 50 1meg 100meg
    end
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

* branch current of the input cell and rest current of every folding
* cascode at the 14 MHz setting
alterparam itv = $&it_14
reset
op
let guide = abs(@bcmg1p[i]) + abs(@bcmg2p[i]) + abs(@bcmg3p[i]) + abs(@bcmg4p[i])
if guide > 0
  echo "note: no working state within the common-mode guide at the 14 MHz setting; this run and the rest go without it"
  alterparam guide_on = 0
  reset
  op
end
let branch_fc14 = @m.xcasc_xg1_p.xm.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
echo "branch_fc14_ua = $&branch_fc14"
foreach cell $cells
  let {$cell}_pcp = @m.xfold_{$cell}_p.xm.msky130_fd_pr__pfet_01v8_lvt[id]
  let {$cell}_pcn = @m.xfold_{$cell}_n.xm.msky130_fd_pr__pfet_01v8_lvt[id]
end
let point = 0
setscale point
wrdata fold_rest.dat $folds
destroy all

* Two-tone runs, 1 us to settle and the next microsecond kept, on a 1 ns
* step; 2 us to settle and a 0.5 ns step moved IM3 by under 0.01 dB and the
* least folding current by 0.15 points at tt. The 14 MHz run is
* left out where the top setting itself is at or below 14 MHz, and the last
* run made keeps the tails and folding cascodes too. A reset after a run
* clears the save list, so it is given after each reset.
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
    save outp outn
    if k = run_count - 1
      foreach cell $cells
        foreach tail taa tab tba tbb
          save @m.xtail_{$cell}_{$tail}.xm.msky130_fd_pr__nfet_01v8[vds]
          save @m.xtail_{$cell}_{$tail}.xm.msky130_fd_pr__nfet_01v8[vdsat]
        end
        save @m.xfold_{$cell}_p.xm.msky130_fd_pr__pfet_01v8_lvt[id]
        save @m.xfold_{$cell}_n.xm.msky130_fd_pr__pfet_01v8_lvt[id]
      end
    end
    tran 1n 2u 1u 1n
    if k = run_count - 1
      foreach cell $cells
        foreach tail taa tab tba tbb
          let {$cell}_{$tail} = @m.xtail_{$cell}_{$tail}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xtail_{$cell}_{$tail}.xm.msky130_fd_pr__nfet_01v8[vdsat]
        end
        let {$cell}_pcp = @m.xfold_{$cell}_p.xm.msky130_fd_pr__pfet_01v8_lvt[id]
        let {$cell}_pcn = @m.xfold_{$cell}_n.xm.msky130_fd_pr__pfet_01v8_lvt[id]
      end
      wrdata tails_tones.dat $tails
      wrdata fold_tones.dat $folds
    end
    linearize outp outn
    let vout = v(outp) - v(outn)
    wrdata im3_{$run}.dat vout
    destroy all
  end
  let k = k + 1
end

* 40 MHz blocker alone at the 14 MHz setting, folding cascodes only. The
* least current settles within 0.01 % by 0.75 us, and the last 0.25 us (ten
* blocker periods) is kept.
alterparam tone = 0
alterparam blocker = 0.1
alterparam itv = $&it_14
reset
foreach cell $cells
  save @m.xfold_{$cell}_p.xm.msky130_fd_pr__pfet_01v8_lvt[id]
  save @m.xfold_{$cell}_n.xm.msky130_fd_pr__pfet_01v8_lvt[id]
end
tran 1n 1u 0.75u 1n
foreach cell $cells
  let {$cell}_pcp = @m.xfold_{$cell}_p.xm.msky130_fd_pr__pfet_01v8_lvt[id]
  let {$cell}_pcn = @m.xfold_{$cell}_n.xm.msky130_fd_pr__pfet_01v8_lvt[id]
end
wrdata fold_blocker.dat $folds
destroy all
.endc
.end
