* derivedladder gm_cell alone
* ----------------------------------------------------------------------------
* gm_cell_alone.sp   one Gm cell on bench bias, DC gain
* ----------------------------------------------------------------------------

.include benches/settings.inc

* bench currents as bias_gen delivers them: ITUNE/4 and 5 uA per cell
Vdd   vdd  0 {vdd}
Vbias bsup 0 3.3
Iit   bsup itune {itune_hi / 4}
Iib   bsup ibias 5u
Vrng  rng  0 {vdd}
Vcm   vcm  0 {0.6 * vdd}

* cascode gates from 5 uA into copies of bias_gen's VBPC and VBNC stacks
Ipc   vbpc 0 5u
XMpb1 npb  vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.88 L=0.75 nf=1
XMpb2 vbpc vbpc npb vdd sky130_fd_pr__pfet_01v8_lvt W=2.5  L=0.5  nf=1
Inc   bsup vbnc 5u
XMnb2 vbnc vbnc nnb 0   sky130_fd_pr__nfet_01v8_lvt W=1.5  L=0.5  nf=1
XMnb1 nnb  vbnc 0   0   sky130_fd_pr__nfet_01v8     W=0.85 L=8    nf=1

* input a differential, input b at VCM, CM loop closed through Vloop
Vd    dd   0 dc 0 ac 1
Esp   inp  vcm dd 0 0.5
Esn   inn  vcm dd 0 -0.5
Vloop cmc  cmo dc 0
XDUT inp inn vcm vcm outp outn cmo cmc itune ibias rng 0 vcm vbpc vbnc vdd 0 gm_cell

* heaviest ladder load per side, lead resistor and MIM
XRp outp cp sky130_fd_pr__res_generic_po W=2 L=2.14
XRn outn cn sky130_fd_pr__res_generic_po W=2 L=2.14
XCp cp 0 sky130_fd_pr__cap_mim_m3_1 W=54.30 L=54.30 MF=1
XCn cn 0 sky130_fd_pr__cap_mim_m3_1 W=54.30 L=54.30 MF=1

.control
set num_threads=1
ac dec 10 10 1k
let gain_db = db(v(outp) - v(outn))
meas ac gain_hi_max_db find gain_db at=10
.endc
.end
