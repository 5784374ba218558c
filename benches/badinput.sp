* derivedladder bad-input bench
* ----------------------------------------------------------------------------
* badinput.sp   bad inputs for 6 us, then recovery
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

* Each input is valid outside the bad span from t_bad to t_valid, where it
* takes the value of its _bad parameter.
.param t_bad=0.5u t_valid=6.5u
.param it_bad={itune_hi} iref_bad=10u rng_bad={vdd} cm_bad=0 tone_bad=0.05 blocker_bad=0
.csparam vdd_nominal = {vdd}

Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
Iit   bsup itune pwl(0 {itune_hi} {t_bad} {itune_hi} {t_bad + 1n} {it_bad} {t_valid} {it_bad} {t_valid + 1n} {itune_hi})
Iref  bsup iref  pwl(0 10u {t_bad} 10u {t_bad + 1n} {iref_bad} {t_valid} {iref_bad} {t_valid + 1n} 10u)
Vrng  rngs 0     pwl(0 {vdd} {t_bad} {vdd} {t_bad + 1n} {rng_bad} {t_valid} {rng_bad} {t_valid + 1n} {vdd})
Rrng  rngs rng   1k
Vflag flag 0     pwl(0 0 {t_bad} 0 {t_bad + 1n} 1.8 {t_valid} 1.8 {t_valid + 1n} 0)
Rflag flag 0     1meg

* 1 MHz tone and 40 MHz blocker, peak differential, around the VCM pin moved
* by the common-mode offset of the case
Vtone  tone  0 pwl(0 0.05 {t_bad} 0.05 {t_bad + 1n} {tone_bad} {t_valid} {tone_bad} {t_valid + 1n} 0.05)
Vblk   blk   0 pwl(0 0 {t_bad} 0 {t_bad + 1n} {blocker_bad} {t_valid} {blocker_bad} {t_valid + 1n} 0)
Vcmoff cmoff 0 pwl(0 0 {t_bad} 0 {t_bad + 1n} {cm_bad} {t_valid} {cm_bad} {t_valid + 1n} 0)
Bdd dd  0 v = v(tone) * sin(2 * pi * 1e6 * time) + v(blk) * sin(2 * pi * 40e6 * time)
Bcm cms 0 v = v(vcm) + v(cmoff)
Esp sp cms dd 0 0.5
Esn sn cms dd 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k

* filter and ADC sampling load
XF  inp inn outp outn itune iref rng 0 vcm vdd 0 derivedladder
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd} v(xf.v1p)={0.6*vdd} v(xf.v1n)={0.6*vdd}
.nodeset v(xf.i2p)={0.6*vdd} v(xf.i2n)={0.6*vdd} v(xf.v3p)={0.6*vdd} v(xf.v3n)={0.6*vdd}
Clp outp 0 1p
Cln outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn flag vdd#branch

* the source common mode is taken to either rail from 0.6 VDD
set cases = ( itune_zero itune_high iref_open range_mid cm_low cm_high overload_inband overload_outband )
let k = 0
foreach name $cases
  alterparam it_bad = $&itune_hi
  alterparam iref_bad = 10u
  alterparam rng_bad = $&vdd_nominal
  alterparam cm_bad = 0
  alterparam tone_bad = 0.05
  alterparam blocker_bad = 0
  if k = 0
    alterparam it_bad = 0
  end
  if k = 1
    alterparam it_bad = 100u
  end
  if k = 2
    alterparam iref_bad = 0
  end
  if k = 3
    let mid = vdd_nominal / 2
    alterparam rng_bad = $&mid
  end
  if k = 4
    let offset = -0.6 * vdd_nominal
    alterparam cm_bad = $&offset
  end
  if k = 5
    let offset = 0.4 * vdd_nominal
    alterparam cm_bad = $&offset
  end
  if k = 6
    alterparam tone_bad = 0.5
  end
  if k = 7
    alterparam blocker_bad = 0.5
  end
  reset
  tran 10n 18.5u
  linearize outp outn flag vdd#branch
  let vout = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let vpd = v(flag)
  let idd = -i(vdd)
  wrdata badinput_{$name}.dat vout vcm vpd idd
  destroy all
  let k = k + 1
end
.endc
.end
