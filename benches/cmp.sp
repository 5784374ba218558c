* derivedladder tuner comparator bench
* ----------------------------------------------------------------------------
* cmp.sp   comparator edges, duty, hysteresis, supply and off current
* ----------------------------------------------------------------------------

.include build/netlist/tune_cmp.wl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The comparator has its own supply source, so its supply current can be
* read.
Vdd   vdd  0 {vdd}
Vcmp  vddc 0 {vdd}

* 5.5 uA into IB, as from an IBIAS copy
Vbias bsup 0 3.3
Iib   bsup ib 5.5u

* ============================================================================
* Input
* ============================================================================

* The sine starts at its positive peak, so the initial point has a decided
* output. For the hysteresis the sine is off and the difference ramps from
* -10 mV to +10 mV and back in 20 us.
.param vcm=0.85 amplitude=22.5m frequency=26meg ramp=0 enable=1
Vsine  d1   0    sin(0 {amplitude} {frequency} 0 0 90)
Vramp  diff d1   pwl(0 {-10m * ramp} 10u {10m * ramp} 20u {-10m * ramp})
Vcm    cm   0    {vcm}
Ep     inp  cm   diff 0 0.5
En     inn  cm   diff 0 -0.5
Ven    en   0    {enable * vdd}

* ============================================================================
* Comparator into a standard-cell inverter
* ============================================================================

XDUT  inp inn out ib en vddc 0 tune_cmp
XLOAD out 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Trapezoidal integration rings in the supply current through Vcmp.
option method=gear

* ----------------------------------------------------------------------------
* Sine at both ends of the common mode and of the frequency
* ----------------------------------------------------------------------------

* The solver takes an output edge of 0.1 ns in one step of its own, so the
* step is capped at 10 ps (20 ps at 4 MHz) to leave points on every edge.
foreach level 0.85 1.30
  foreach rate 4e6 26e6
    alterparam vcm = $level
    alterparam frequency = $rate
    reset
    let period = 1 / $rate
    let stop = 8 * period
    let largest = 10p
    if $rate < 10e6
      let stop = 4 * period
      let largest = 20p
    end
    tran $&largest $&stop 0 $&largest
    let vin = v(inp) - v(inn)
    let vout = v(out)
    let supply = v(vddc)
    let idd = -i(Vcmp)
    wrdata cmp_sine_{$level}_{$rate}.dat vin vout supply idd
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Slow ramp for the hysteresis, common mode in the middle
* ----------------------------------------------------------------------------

alterparam vcm = 1.075
alterparam amplitude = 0
alterparam ramp = 1
reset
tran 10n 20u 0 10n
let vin = v(inp) - v(inn)
let vout = v(out)
let supply = v(vddc)
wrdata cmp_ramp.dat vin vout supply
destroy all

* ----------------------------------------------------------------------------
* EN low with the 26 MHz sine still applied
* ----------------------------------------------------------------------------

alterparam amplitude = 22.5m
alterparam ramp = 0
alterparam enable = 0
reset
tran 1n 2u 0 1n
let vout = v(out)
let supply = v(vddc)
let idd = -i(Vcmp)
wrdata cmp_off.dat vout supply idd
.endc
.end
