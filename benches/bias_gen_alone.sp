* derivedladder bias_gen alone
* ----------------------------------------------------------------------------
* bias_gen_alone.sp   ITUNE copy error of one bias generator
* ----------------------------------------------------------------------------

.include benches/settings.inc

* bench currents into the pins, modes at CMOS levels (PD low is on)
Vdd   vdd  0 {vdd}
Vbias bsup 0 3.3
Iref  bsup iref  10u
Iit   bsup itune {itune_hi}
Vrng  rng  0 {vdd}
Vpd   pd   0 0

XDUT iref itune rng pd vcm vbpc vbnc rsel pdown
+ t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vdd 0 ise bias_gen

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

.control
set num_threads=1
save vdd i(VT1) i(VT2) i(VT3) i(VT4) i(VT5)

let worst = 0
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
    let runs = runs + 1
  end
end

if runs ne 4
  echo "error: $&runs of 4 operating points"
  quit 1
end
echo "itune_copy_err_pct = $&worst"
quit 0
.endc
.end
