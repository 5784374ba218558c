* derivedladder model cell bench
* ----------------------------------------------------------------------------
* model_cell.sp   gm_cell tuning law for the real-number model
* ----------------------------------------------------------------------------

.include benches/settings.inc
.param itv={itune_hi} rngv=0

* bench supplies and bias currents
Vdd   vdd  0 {vdd}
Vrng  rng  0 {rngv * vdd}
Vbias bsup 0 3.3
Iit   bsup itune {itv}
Iref  bsup iref  10u

* bias generator, the other cells' copies loaded by diodes
XB iref itune rng 0 vcm vbpc vbnc rsel pdown it1 it2 it3 it4 it5 ib1 ib2 ib3 ib4 ib5 vdd 0 ise 0 mit6 mit7 mib6 mib7 mib8 gib bias_gen
XMl2 it2 it2 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl3 it3 it3 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl4 it4 it4 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMl5 it5 it5 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
XMm2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMm5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

* Every common mode is a buffered copy of VCM, so the drive and output
* sources never load the 43 kohm divider of bias_gen.
Ecm cm 0 vcm 0 1

* drives: din on input a alone, dout on both outputs, x on a and b together
Vin  din  0 dc 0 ac 1
Vout dout 0 dc 0 ac 0
Vx   x    0 dc 0 pwl(0 -0.15 600u 0.15)

* Input a carries din plus x/2, input b carries x/2. Each tail pairs a gate
* of a with the opposite gate of b, so it sees x/2 at a fixed common mode.
Eap1 ap  ap0 din 0  0.5
Eap2 ap0 cm  x   0  0.25
Ean1 an  an0 din 0 -0.5
Ean2 an0 cm  x   0 -0.25
Ebp  bp  cm  x   0  0.25
Ebn  bn  cm  x   0 -0.25
Vap  ap  inap 0
Van  an  inan 0

* outputs held at the common mode
Eop  op   cm dout 0  0.5
Eon  on   cm dout 0 -0.5
Vop  outp op 0
Von  outn on 0

* cell, CMO tied to CMC as in the ladder
XDUT inap inan bp bn outp outn cmo cmo it1 ib1 rsel pdown cm vbpc vbnc vdd 0 gm_cell

* The passive block on bias_gen's series-element bias, every node port
* driven from dl through its own source. The ports move together, so the
* floating pair carries no current and each port reads its own MIM pair
* behind its series element at this setting.
Vl   dl  0 dc 0 ac 0
Vl1p dl l1p 0
Vl1n dl l1n 0
Vl2p dl l2p 0
Vl2n dl l2n 0
Vl3p dl l3p 0
Vl3n dl l3n 0
Vl4p dl l4p 0
Vl4n dl l4n 0
XL l1p l1n l2p l2n l3p l3n l4p l4n 0 0 lcmi 0 ise ladder_rc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ============================================================================
* Tuning points
* ============================================================================

* both bench endpoints are points of each range
let points = vector(10)
let points[0] = 4u
let points[1] = itune_lo
let points[2] = 7.5u
let points[3] = 10u
let points[4] = 14u
let points[5] = 20u
let points[6] = 28u
let points[7] = 40u
let points[8] = itune_hi
let points[9] = 60u

* A DC sweep of this rig falls back to gmin stepping at every step, about
* 0.5 s a step, so x is ramped in a transient instead. Each 5 mV step is a
* PWL corner, which puts a time point on it. At 10 us a step the current
* stays within 1 nA of a DC sweep, and A3 within 0.1 %.
let corners = vector(122)
let k = 0
while k < 61
  let corners[2 * k] = k * 10u
  let corners[2 * k + 1] = -0.15 + k * 5m
  let k = k + 1
end

let table_range = vector(20)
let table_point = vector(20)
let table_itune = vector(20)

* ============================================================================
* Runs
* ============================================================================

let k = 0
foreach range 0 1
  foreach point 0 1 2 3 4 5 6 7 8 9
    let itv = points[$point]
    alterparam itv = $&itv
    alterparam rngv = $range
    reset
    let table_range[k] = $range
    let table_point[k] = $point
    let table_itune[k] = itv

    * transconductance and input capacitance, input a driven
    alter vin acmag = 1
    alter vout acmag = 0
    ac lin 3 10k 20meg
    let gm = (i(vop) - i(von)) / 2
    let gm_re = real(gm)
    let gm_im = imag(gm)
    let cin = imag((i(vap) - i(van)) / 2) / (2 * pi * real(frequency))
    wrdata model_cell_{$range}_{$point}_gm.dat gm_re gm_im cin
    destroy all

    * output conductance and capacitance, outputs driven
    alter vin acmag = 0
    alter vout acmag = 1
    ac lin 3 10k 20meg
    let go = -(i(vop) - i(von)) / 2
    let go_re = real(go)
    let go_im = imag(go)
    let cout = imag(go) / (2 * pi * real(frequency))
    wrdata model_cell_{$range}_{$point}_go.dat go_re go_im cout
    destroy all

    * series elements, node ports driven together
    alter vout acmag = 0
    alter vl acmag = 1
    ac dec 1 30meg 300meg
    let y_v1p_re = real(i(vl1p))
    let y_v1p_im = imag(i(vl1p))
    let y_v1n_re = real(i(vl1n))
    let y_v1n_im = imag(i(vl1n))
    let y_i2p_re = real(i(vl2p))
    let y_i2p_im = imag(i(vl2p))
    let y_i2n_re = real(i(vl2n))
    let y_i2n_im = imag(i(vl2n))
    let y_v3p_re = real(i(vl3p))
    let y_v3p_im = imag(i(vl3p))
    let y_v3n_re = real(i(vl3n))
    let y_v3n_im = imag(i(vl3n))
    let y_outp_re = real(i(vl4p))
    let y_outp_im = imag(i(vl4p))
    let y_outn_re = real(i(vl4n))
    let y_outn_im = imag(i(vl4n))
    wrdata model_cell_{$range}_{$point}_rc.dat y_v1p_re y_v1p_im y_v1n_re y_v1n_im y_i2p_re y_i2p_im y_i2n_re y_i2n_im y_v3p_re y_v3p_im y_v3n_re y_v3n_im y_outp_re y_outp_im y_outn_re y_outn_im
    alter vl acmag = 0
    destroy all

    * output current against x
    alter @vx[pwl] = [ $&corners ]
    alter vx dc = -0.15
    tran 10u 600u 0 10u
    linearize
    let sweep = v(x)
    let iout = (i(vop) - i(von)) / 2
    let supply = v(vdd)
    wrdata model_cell_{$range}_{$point}_ramp.dat sweep iout vcm supply
    destroy all
    let k = k + 1
  end
end

* table of the points
setplot new
let setting = vector(20)
let range = table_range
let point = table_point
let itune = table_itune
setscale setting
wrdata model_cell_points.dat range point itune
.endc
.end
