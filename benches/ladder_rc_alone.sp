* derivedladder ladder_rc alone
* ----------------------------------------------------------------------------
* ladder_rc_alone.sp   capacitance ratios of the ladder passives
* ----------------------------------------------------------------------------

* Each copy has one ladder node driven and every other node held at 0 V by a
* source, so the source currents give the node's own capacitance and, from
* V1 into V3, the floating pair. Each copy's replica takes 25 uA on ISE, so
* its triode elements sit at 100 to 400 ohm, which leaves the 1 MHz reading
* within 1e-4 of the capacitance.

* bench rail for the ISE sources
Vrail rail 0 dc 1.8
Ise1  rail ise1 dc 25u
Ise2  rail ise2 dc 25u
Ise3  rail ise3 dc 25u
Ise4  rail ise4 dc 25u
Ise5  rail ise5 dc 25u
Ise6  rail ise6 dc 25u
Ise7  rail ise7 dc 25u
Ise8  rail ise8 dc 25u

* copy k drives node k at 1 V; the rest of its nodes sit at 0 V
V11p d11p 0 dc 0 ac 1
V11n d11n 0 dc 0
V13p d13p 0 dc 0
V13n d13n 0 dc 0
X1 d11p d11n 0 0 d13p d13n 0 0 0 0 0 0 ise1 ladder_rc

V21p d21p 0 dc 0
V21n d21n 0 dc 0 ac 1
V23p d23p 0 dc 0
V23n d23n 0 dc 0
X2 d21p d21n 0 0 d23p d23n 0 0 0 0 0 0 ise2 ladder_rc

V32p d32p 0 dc 0 ac 1
X3 0 0 d32p 0 0 0 0 0 0 0 0 0 ise3 ladder_rc
V42n d42n 0 dc 0 ac 1
X4 0 0 0 d42n 0 0 0 0 0 0 0 0 ise4 ladder_rc
V53p d53p 0 dc 0 ac 1
X5 0 0 0 0 d53p 0 0 0 0 0 0 0 ise5 ladder_rc
V63n d63n 0 dc 0 ac 1
X6 0 0 0 0 0 d63n 0 0 0 0 0 0 ise6 ladder_rc
V74p d74p 0 dc 0 ac 1
X7 0 0 0 0 0 0 d74p 0 0 0 0 0 ise7 ladder_rc
V84n d84n 0 dc 0 ac 1
X8 0 0 0 0 0 0 0 d84n 0 0 0 0 ise8 ladder_rc

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6

* floating pair from V1 into V3, the grounded part of V1 without it
let c2p = imag(i(v13p)) / w
let c2n = imag(i(v23n)) / w
let c1p = -imag(i(v11p)) / w - c2p
let c1n = -imag(i(v21n)) / w - c2n
let l2p = -imag(i(v32p)) / w
let l2n = -imag(i(v42n)) / w
let c3p = -imag(i(v53p)) / w - c2p
let c3n = -imag(i(v63n)) / w - c2n
let l4p = -imag(i(v74p)) / w
let l4n = -imag(i(v84n)) / w

* Prototype ratios to C1. The 1 pF ADC load lies outside the block and
* does not follow the MIM corner, so L4 is judged by its MIM part, which is
* 1.297 less that load with C0 = 1.8 pF.
let c0 = 1.8e-12
let want_l2 = 1.219 / 1.099
let want_c3 = 1.417 / 1.099
let want_l4 = (2 * c0 * 1.297 - 1e-12) / (2 * c0 * 1.099)
let want_c2 = 0.2304 / 1.099

let e_l2p = 100 * abs(l2p / c1p / want_l2 - 1)
let e_l2n = 100 * abs(l2n / c1n / want_l2 - 1)
let e_c3p = 100 * abs(c3p / c1p / want_c3 - 1)
let e_c3n = 100 * abs(c3n / c1n / want_c3 - 1)
let e_l4p = 100 * abs(l4p / c1p / want_l4 - 1)
let e_l4n = 100 * abs(l4n / c1n / want_l4 - 1)
let e_c2p = 100 * abs(c2p / c1p / want_c2 - 1)
let e_c2n = 100 * abs(c2n / c1n / want_c2 - 1)
let worst = e_l2p
foreach name e_l2n e_c3p e_c3n e_l4p e_l4n e_c2p e_c2n
  if $name > worst
    let worst = $name
  end
end

let c1_pf = real(c1p) * 1e12
let l2_pf = real(l2p) * 1e12
let c3_pf = real(c3p) * 1e12
let l4_pf = real(l4p) * 1e12
let c2_pf = real(c2p) * 1e12
let pn_mismatch_pct = 0
foreach pair c1 l2 c3 l4 c2
  let apart = 100 * abs({$pair}p / {$pair}n - 1)
  if apart > pn_mismatch_pct
    let pn_mismatch_pct = apart
  end
end
let ratio_err_max_pct = real(worst)
echo "c1_pf = $&c1_pf"
echo "l2_pf = $&l2_pf"
echo "c3_pf = $&c3_pf"
echo "l4_pf = $&l4_pf"
echo "c2_pf = $&c2_pf"
echo "l2_err_pct = $&e_l2p"
echo "c3_err_pct = $&e_c3p"
echo "l4_err_pct = $&e_l4p"
echo "c2_err_pct = $&e_c2p"
echo "pn_mismatch_pct = $&pn_mismatch_pct"
echo "ratio_err_max_pct = $&ratio_err_max_pct"
.endc
.end
