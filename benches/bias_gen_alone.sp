* derivedladder bias_gen alone
* ----------------------------------------------------------------------------
* bias_gen_alone.sp   ITUNE copy errors of one bias generator
* ----------------------------------------------------------------------------

.include benches/settings.inc

* bench currents into the pins, modes at CMOS levels (PD low is on, OSC_EN
* high runs the master copies)
Vdd   vdd  0 {vdd}
Vbias bsup 0 3.3
Iref  bsup iref  10u
Iit   bsup itune {itune_hi}
Vrng  rng  0 {vdd}
Vpd   pd   0 0
Vosc  oscen 0 {vdd}

XDUT iref itune rng pd vcm vbpc vbnc rsel pdown
+ t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vdd 0 ise oscen t6 t7 b6 b7 b8 gib bias_gen

* every current output held at one cell-like node voltage
Vout  vout 0 0.45
Vse   ise  0 0.8
VT1   t1 vout 0
VT2   t2 vout 0
VT3   t3 vout 0
VT4   t4 vout 0
VT5   t5 vout 0
VB1   b1 vout 0
VB2   b2 vout 0
VB3   b3 vout 0
VB4   b4 vout 0
VB5   b5 vout 0
VT6   t6 vout 0
VT7   t7 vout 0
VB6   b6 vout 0
VB7   b7 vout 0
VB8   b8 vout 0

.control
set num_threads=1
save vdd i(VT1) i(VT2) i(VT3) i(VT4) i(VT5) i(VT6) i(VT7) i(VB1) i(VB6) i(VB7) i(VB8)

let worst = 0
let master = 0
let runs = 0
foreach setting itune_hi itune_lo
  let current = $setting
  alter Iit dc = $&current
  foreach level 0.45 0.8
    alter Vout dc = $level
    destroy all
    let valid = 0
    op
    let valid = v(vdd) gt 0
    if valid = 0
      echo "error: no operating point at $setting, outputs at $level V"
      quit 1
    end
    foreach k 1 2 3 4 5
      let error = abs(i(VT{$k}) / (current / 4) - 1) * 100
      if error gt worst
        let worst = error
      end
    end

    * master copies against the mean of the filter's
    let mean = (i(VT1) + i(VT2) + i(VT3) + i(VT4) + i(VT5)) / 5
    foreach k 6 7
      let error = abs(i(VT{$k}) / mean - 1) * 100
      if error gt master
        let master = error
      end
    end
    foreach k 6 7 8
      let error = abs(i(VB{$k}) / i(VB1) - 1) * 100
      if error gt master
        let master = error
      end
    end
    let runs = runs + 1
  end
end

if runs ne 4
  echo "error: $&runs of 4 operating points"
  quit 1
end
* master copies off with OSC_EN low, at the highest ITUNE
alter Iit dc = $&itune_hi
alter Vout dc = 0.45
alter Vosc dc = 0
destroy all
let valid = 0
op
let valid = v(vdd) gt 0
if valid = 0
  echo "error: no operating point with OSC_EN low"
  quit 1
end
let off = abs(i(VT6)) + abs(i(VT7)) + abs(i(VB6)) + abs(i(VB7)) + abs(i(VB8))

echo "itune_copy_err_pct = $&worst"
echo "master_copy_dev_pct = $&master"
let off_na = off * 1e9
echo "master_copy_off_na = $&off_na"
quit 0
.endc
.end
