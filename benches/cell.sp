* derivedladder cell bench
* ----------------------------------------------------------------------------
* cell.sp   one Gm cell, CM loop, DC gain and operating point
* ----------------------------------------------------------------------------

.include benches/settings.inc
.include benches/sense.inc
.param itv={itune_hi} rngv=0

* One cell with its own bias generator, loaded per side by a MIM of width wc
* on a series element of width we, biased from its own replica, as in the
* ladder. In the loop run only
* (Gsv at 1 S), a bench servo with a 0.1 mHz pole holds the output common
* mode at vcm through cmo, so the CM loop is read at its balanced point even
* if its sign is wrong instead of latching at a rail. From 1 kHz up the
* servo is under 0.1 % of the CMFB path.
.subckt cellrig dd rng vdd wc=34.42 we=24.68
Vbias bsup 0 3.3
Iit   bsup itune {itv}
Iref  bsup iref  10u
XB iref itune rng 0 vcm vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 vdd 0 ise 0 mit6 mit7 mib6 mib7 mib8 gib bias_gen
XMl2 it2 it2 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl3 it3 it3 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl4 it4 it4 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl5 it5 it5 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMm2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
Esp inp vcm dd 0 0.5
Esn inn vcm dd 0 -0.5
Vloop cmc cmo dc 0 ac 0
Gsp 0 sv outp vcm 0.5
Gsn 0 sv outn vcm 0.5
Rsv sv 0 1
Csv sv 0 1600
Gsv 0 cmo sv 0 0
XDUT inp inn vcm vcm outp outn cmo cmc it1 ib1 rsel pdown vcm vbpc vbnc vdd 0 gm_cell
XCp outp bp sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1
XCn outn bn sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1
XEp bp ise 0 0 sky130_fd_pr__nfet_01v8 W={we} L=0.5 nf=8
XEn bn ise 0 0 sky130_fd_pr__nfet_01v8 W={we} L=0.5 nf=8
XER ise ise 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
.ends

* one cell on the unit load with a and b driven in phase in the subtracting
* sense, INAP with INBN and INAN with INBP, as the ladder drives them
.subckt phaserig dd rng vdd wc=42.28 we=45
Vbias bsup 0 3.3
Iit   bsup itune {itv}
Iref  bsup iref  10u
XB iref itune rng 0 vcm vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 vdd 0 ise 0 mit6 mit7 mib6 mib7 mib8 gib bias_gen
XMl2 it2 it2 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl3 it3 it3 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl4 it4 it4 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl5 it5 it5 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMm2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
Esp inp vcm dd 0 0.5
Esn inn vcm dd 0 -0.5
Vloop cmc cmo dc 0 ac 0
XDUT inp inn inn inp outp outn cmo cmc it1 ib1 rsel pdown vcm vbpc vbnc vdd 0 gm_cell
XCp outp bp sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1
XCn outn bn sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1
XEp bp ise 0 0 sky130_fd_pr__nfet_01v8 W={we} L=0.5 nf=8
XEn bn ise 0 0 sky130_fd_pr__nfet_01v8 W={we} L=0.5 nf=8
XER ise ise 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
.ends

* node 1 as in the ladder on C1 and the bridging pair: XDUT on (IN, -V1)
* with b its own output crossed, XDUT2 on (IN, -I2) with I2 held at the
* common mode. Their CMFB outputs and trim gates are tied, so one loop
* holds the node, and it carries the same loop-run servo. The source common
* mode is vcm, so the references sit at the input common mode as in the
* ladder.
.subckt noderig dd rng vdd
Vbias bsup 0 3.3
Iit   bsup itune {itv}
Iref  bsup iref  10u
XB iref itune rng 0 vcm vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 vdd 0 ise 0 mit6 mit7 mib6 mib7 mib8 gib bias_gen
XMl3 it3 it3 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl4 it4 it4 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl5 it5 it5 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMm3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
Esp inp vcm dd 0 0.5
Esn inn vcm dd 0 -0.5
Vloop cmc cmo dc 0 ac 0
Gsp 0 sv outp vcm 0.5
Gsn 0 sv outn vcm 0.5
Rsv sv 0 1
Csv sv 0 1600
Gsv 0 cmo sv 0 0
XDUT  inp inn outn outp outp outn cmo cmc it1 ib1 rsel pdown vcm vbpc vbnc vdd 0 gm_cell
XDUT2 inp inn vcm  vcm  outp outn cmo cmc it2 ib2 rsel pdown vcm vbpc vbnc vdd 0 gm_cell
XCp outp bp sky130_fd_pr__cap_mim_m3_1 W=44.33 L=44.33 MF=1
XCn outn bn sky130_fd_pr__cap_mim_m3_1 W=44.33 L=44.33 MF=1
XEp bp ise 0 0 sky130_fd_pr__nfet_01v8 W=49.52 L=0.5 nf=8
XEn bn ise 0 0 sky130_fd_pr__nfet_01v8 W=49.52 L=0.5 nf=8
XER ise ise 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XCbp outp 0 sky130_fd_pr__cap_mim_m3_1 W=20.21 L=20.21 MF=1
XCbn outn 0 sky130_fd_pr__cap_mim_m3_1 W=20.21 L=20.21 MF=1
.ends

* copies of the heavy cell's cascode, tail and replica, read in place of the
* drawn devices
Xcasc_heavy xheavy.outp xheavy.vbnc xheavy.xdut.x1_kp copy_ncasc
Xtail_heavy xheavy.xdut.x1_taa xheavy.it1 copy_tail
Xrtail_heavy xheavy.xdut.x3_rt xheavy.it1 copy_rtail
Xrinput_heavy xheavy.it1 xheavy.vcm xheavy.xdut.x3_rt copy_rinput

Vdd vdd 0 {vdd}
Vrng rng 0 {rngv}
Vd  dd 0 dc 0 ac 1

* light: node 1 share (2.39 pF); heavy: node 3 (5.93 pF); unit: 2 C0 (3.6 pF)
Xlight dd rng vdd cellrig wc=34.42 we=24.68
Xheavy dd rng vdd cellrig wc=54.30 we=63.84
Xunit  dd rng vdd cellrig wc=42.28 we=45
Xnode1 dd rng vdd noderig
Xphase dd rng vdd phaserig wc=42.28 we=45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set settings = ( lo_min hi_max )
let it_set = vector(2) * 0
let it_set[0] = itune_lo
let it_set[1] = itune_hi
let rng_set = vector(2) * 0
let rng_set[1] = 1.8

let k = 0
foreach name $settings
  let itv = it_set[k]
  let rngv = rng_set[k]
  alterparam itv = $&itv
  alterparam rngv = $&rngv
  reset

  * operating point: branch current and least saturation margin
  op
  let branch = @m.xcasc_heavy.xm.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  echo "branch_{$name}_ua = $&branch"
  let m1 = @m.xtail_heavy.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xtail_heavy.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let m2 = @m.xrtail_heavy.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xrtail_heavy.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let m3 = @m.xrinput_heavy.xm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrinput_heavy.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = 1e3 * min(min(m1, m2), m3)
  echo "sat_margin_{$name}_mv = $&margin"
  destroy all

  * CM loop gain T = -v(cmo)/v(cmc), the loop opened by Vloop
  alter vd acmag = 0
  foreach rig xlight xheavy xnode1
    alter @v.{$rig}.vloop[acmag] = 1
    alter @g.{$rig}.gsv[gain] = 1
  end
  ac dec 50 1k 1g
  let tl = -v(xlight.cmo) / v(xlight.cmc)
  let th = -v(xheavy.cmo) / v(xheavy.cmc)
  let loop_db = db(tl)
  let loop_deg = 180 / pi * cph(tl)
  wrdata cell_loop_{$name}_light.dat loop_db loop_deg
  let loop_db = db(th)
  let loop_deg = 180 / pi * cph(th)
  wrdata cell_loop_{$name}_heavy.dat loop_db loop_deg
  let t1 = -v(xnode1.cmo) / v(xnode1.cmc)
  let loop_db = db(t1)
  let loop_deg = 180 / pi * cph(t1)
  wrdata cell_loop_{$name}_node1.dat loop_db loop_deg
  destroy all

  * differential gain of input a, loop closed
  alter vd acmag = 1
  foreach rig xlight xheavy xnode1
    alter @v.{$rig}.vloop[acmag] = 0
    alter @g.{$rig}.gsv[gain] = 0
  end
  ac dec 50 10 1g
  let gain_db = db(v(xlight.outp) - v(xlight.outn))
  wrdata cell_gain_{$name}_light.dat gain_db
  let gain_db = db(v(xheavy.outp) - v(xheavy.outn))
  wrdata cell_gain_{$name}_heavy.dat gain_db
  let gain_db = db(v(xunit.outp) - v(xunit.outn))
  let phase_deg = 180 / pi * cph(v(xunit.outp) - v(xunit.outn))
  if k = 1
    wrdata cell_integ.dat gain_db phase_deg
  end

  * in-phase drive against input a alone, both on the unit load
  let single = mag(v(xunit.outp) - v(xunit.outn))
  let inphase = mag(v(xphase.outp) - v(xphase.outn))
  wrdata cell_inphase_{$name}.dat single inphase
  destroy all
  let k = k + 1
end
.endc
.end
