* derivedladder integ bench
* ----------------------------------------------------------------------------
* integ.sp   integrator excess phase at the four range ends
* ----------------------------------------------------------------------------

.include benches/settings.inc
.param itv={itune_hi} rngv=0

* one cell with its own bias generator on the unit load, 2 C0 a side on a
* series element of 45 um, biased from its own replica as in the ladder
Vdd   vdd  0 {vdd}
Vrng  rng  0 {rngv}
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

* input a driven, b at the common mode, CMO tied to CMC
Vd  dd 0 dc 0 ac 1
Esp inp vcm dd 0 0.5
Esn inn vcm dd 0 -0.5
XDUT inp inn vcm vcm outp outn cmo cmo it1 ib1 rsel pdown vcm vbpc vbnc vdd 0 gm_cell
XCp outp bp sky130_fd_pr__cap_mim_m3_1 W=42.28 L=42.28 MF=1
XCn outn bn sky130_fd_pr__cap_mim_m3_1 W=42.28 L=42.28 MF=1
XEp bp ise 0 0 sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=8
XEn bn ise 0 0 sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=8
XER ise ise 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set settings = ( lo_min lo_max hi_min hi_max )
let it_set = vector(4) * 0
let it_set[0] = itune_lo
let it_set[1] = itune_hi
let it_set[2] = itune_lo
let it_set[3] = itune_hi
let rng_set = vector(4) * 0
let rng_set[2] = 1.8
let rng_set[3] = 1.8

let k = 0
foreach name $settings
  let itv = it_set[k]
  let rngv = rng_set[k]
  alterparam itv = $&itv
  alterparam rngv = $&rngv
  reset
  ac dec 50 100k 1g
  let gain_db = db(v(outp) - v(outn))
  let phase_deg = 180 / pi * cph(v(outp) - v(outn))
  wrdata integ_{$name}.dat gain_db phase_deg
  destroy all
  let k = k + 1
end
.endc
.end
