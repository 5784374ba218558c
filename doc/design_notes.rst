=====================================
derivedladder design notes
=====================================

Each note below is a design failure met while the filter was built, with
its cause and its fix. Figures are from
``signoff sim signoff/derivedladder.toml BENCH --corner C --samples 0``.
Up to note 18 they are on the schematic view of gm_cell with estimated wire
loads; from note 19 on, gm_cell is the extracted layout (capacitance only)
in every ladder position. bias_gen is always the schematic with estimated
wire loads. A note that differs says so.

1. Mirror ratios set by finger count
====================================

The first sink diode (W = 2.5 um, nf = 1) drove an OTA sink drawn as
W = 10 um, nf = 4. The OTA sink carried 10 % more than four times the diode
current at equal bias. The kit's models apply width-dependent threshold and
diffusion terms to the total W of an instance, so an instance with four
fingers is not four copies of a one-finger device. Every mirror is now built
from one unit device per pair (equal W, L and nf), and ratios are set by the
multiplier alone.

2. Share current lost to channel-length modulation
==================================================

The folding share mirrored a plain PMOS diode (Vsd about 0.75 V) into
devices at Vsd about 0.3 V. The share came out 10 % low, which the 0 to
20 uA CMFB trim could not make up at the top setting, and the outputs sat at
0.2 V. The share diode and the sink feeds are now cascoded from VBPC and VBNC
(low-voltage cascode mirrors), so each copy sees the drain voltage of the
device it sets. The share now lands within 1 % of its design value at tt.

3. Sinks in triode from a low NMOS cascode bias
===============================================

With VBNC at 0.9 V the NMOS sinks (L = 2 um, later 4 um) sat at 0.2 V, in
triode. The low range at the highest tuning current lost its DC gain and the
cut-off read 89 MHz. VBNC was raised to 1.05 V in bias_gen (MNBN1 to
W = 0.85 um, L = 4 um), which keeps the sinks saturated with 0.1 V to spare.

4. RANGE at 1 V in the ac bench
===============================

ngspice's ``vector(4)`` holds 0, 1, 2, 3, not zeros, so the low range at the
highest current ran with RANGE at 1 V. Both range inverters sat mid-rail and
the response was broken. Every settings vector in the benches is now
``vector(n) * 0``.

5. Reach at the slow corners
============================

With C0 = 2.0 pF the high range reached only 13.3 MHz at ss_cold and 13.6 MHz
at ss_hot at the top tuning current (limit 14 MHz). C0 was reduced to
1.8 pF (3.6 pF per side for a unit coefficient), and the tuning span set to
5.5 to 50 uA so that the lowest settings stay below 4.0 and 7.0 MHz at
ff_cold. The input-referred noise rose by about 5 % with it.

6. DC gain at the hot corners
=============================

At 1.62 V and 85 C the folding shares (L = 1 um, 40 um a side) and the PMOS
cascodes (5 um per unit) sat at their saturation edge, and the cell's DC gain
fell to 29 dB at the highest setting. The shares were made W = 40 um,
L = 2 um per unit and the PMOS cascodes 24 um per unit, with the control
branch devices scaled to keep equal current density. The sinks became
W = 5 um, L = 4 um per unit. The least DC gain over the corners is now above
41 dB.

7. Excess phase after the larger shares
=======================================

The larger shares put about 2.0 degrees of excess phase on every integrator
at the highest cut-off (tt) and raised the high-range ripple to 2.18 dB at
ff_cold. A kit poly resistor (res_generic_po, W = 2 um) was placed in series
with every grounded integrating capacitor, each sized for one time constant
of 0.227 ns (the folding pole at the highest setting). On the output node the
resistor is sized for the MIM part of the node capacitance. The excess phase
is now 0.18 degrees at tt and 0.48 degrees at ff_cold, and the ripple is
below 1.1 dB at every corner.

8. ngspice control traps in the benches
=======================================

``max(a, b)`` is no ngspice function and voided the first ac bench with the
common-mode runs; ``vecmax`` over a vector is used. A run named ``14mhz`` was
read as 14 milli and wrote ``im3_0.014.dat``; the run is now named ``fc14``.

9. IM3 at the 14 MHz setting
============================

The im3 bench runs every corner at the top tuning current and at the current
that gives a 14 MHz cut-off, and prints the worse product. At the 14 MHz
setting the input pairs run at gm/Id of about 15 (tt) to 17 (ff_cold), in
moderate inversion, and the products rise well above the specification's
-36 dBc. The attempts so far:

.. list-table:: Attempts at im3_hi_max
   :header-rows: 1

   * - Attempt
     - Change
     - Worse product at tt
     - Worse product at ff_cold
     - Outcome
   * - 1
     - input devices W/L = 6 (1.5/0.5 um, two units), ITUNE 5.5 to 50 uA
     - -28.4 dBc (-41.7 dBc at the top)
     - -23.7 dBc
     - every other row met; kept
   * - 2
     - input devices W/L = 4 (1/0.5 um, two units), ITUNE 6 to 60 uA
     - -34.3 dBc
     - -27.7 dBc
     - the high range collapsed at 60 uA at ss_cold (tails in triode)
   * - 3
     - as 2, with the tuned sink part raised from 0.5 to 1.0 of the tail
     - not run
     - -28.1 dBc
     - no change, so the branch current is not what limits
   * - 4
     - as 2, ITUNE 6 to 55 uA, tuned sink part 0.75
     - -34.9 dBc at the best corner
     - not recorded (the whole run gave +1.0 dBc at ss_hot)
     - noise 276 uV at ss_hot, DC gain 39.6 dB at ff_hot and a collapse at
       ss_hot; reverted to attempt 1

A pair in moderate inversion at gm/Id near 16 gives about -28 dBc for two
50 mV tones. Meeting -36 dBc at the 14 MHz setting of ff_cold needs gm/Id
near 9 there, which needs about twice the tail current and a third of the
input W/L. The slow corners then need about twice that current again to
reach 14 MHz, more than the tail headroom at 1.62 V (design review finding 6)
and the supply budget allow. The row stays open until the input stage is
linearized in another way (a degenerated pair whose degeneration tracks the
tuning current is the next candidate).

10. Output common mode through the RANGE change
===============================================

The first circuit switched unit B's share gates onto SHAREA through a
transmission gate. SHAREB rested at VDD in the low range, and the switch
shared its charge with SHAREA, so unit A's shares dropped out for about
0.3 us and the output common mode fell by 206 mV at tt (the plan allows
50 mV). Unit B now has a share diode of its own, whose NMOS copy sits on the
unit B tail gate, so the charge no longer lands on SHAREA. The step fell to
93 mV. What remained was the slew of unit B's share gates (about 15 pF,
0.8 V on 22 uA), which lagged the tails and sinks. Slower tail and sink
switches made no useful difference (L = 4 um: 90 mV; W = 0.42 um,
L = 16 um: 84 mV, with the dip moved 1.4 us later) and were not kept. The
pull-up that held SHAREB at VDD in the low range was then replaced by a small
NMOS from IBIAS that keeps unit B's share diode alive, so SHAREB rests near
its on voltage and swings about a third as far. With W = 0.42 um, L = 4 um
(about 0.5 uA) the step was 32 to 40 mV, but unit B's idle shares cost the
cell's DC gain at ff_hot and the lowest setting 3 dB (37.9 dB, limit 40).
With L = 16 um the step is still 32 to 38 mV and the gain is back to
40.4 dB.

11. A second DC state of the ladder
===================================

At ss_cold, with the source common mode 20 mV below VCM, and later in two of
the 20 mismatch samples and in the noise bench at ss_cold, ngspice's
operating point landed in a latched state with the gain lost, each time
after dynamic gmin stepping had failed from the previous setting's
solution. In that state node 3 sits near 0.3 V, which cuts off the pairs of
cell 3's input b, while their folding shares, set by the replica and not by
the pairs, stay on. Cell 3's output (node 2) rises to about 1.5 V, which
drives cell 4's input devices into triode, collapses its folding node and
holds node 3 low. The 20 uA CMFB trim cannot pull either cell out. A fresh
operating point at the same setting lands on the working state, and the
start-up bench from 0 V settles at every corner.

The tails were made L = 2 um (W = 5 um a unit, same Vdsat) with the replica
and the control copies, so that a high input common mode no longer raises
the tail current through channel-length modulation, which is the step that
closes the loop. The ladder benches also change settings with alterparam and
reset and seed every state node at the common mode with .nodeset. With both,
every run of the sign-off configuration (five corners and 20 mismatch seeds)
lands on the working state. Letting failed Newton starts go straight to
ngspice's transient operating point was tried too and dropped, because some
of those runs did not finish in ten minutes. The state has not been shown to
be gone, so the item stays open.

12. Start-up that found no initial point
========================================

The start-up bench begins with every node at 0 V (uic). With the keep-alive
device drawn W = 0.42 um, L = 20 um, ngspice found no solution at the first
time point at ss_hot (and, run by hand, stopped without a message); W = 0.5 um,
L = 25 um did the same, while L = 16 um and every other size tried ran. The
device is now W = 0.42 um, L = 16 um. The bench's ideal reference currents
(ITUNE and IREF) also ramp with the supply now, because ideal currents forced
into unpowered nodes are a poor starting point. Start-up settles in 2 us at
every corner.

13. Runs at the crossings
=========================

The shortest benches of the filter (ac) and of the Gm cell (cell) were run
once outside CI at three crossings beyond the corner list, with
``signoff sim`` on a temporary configuration that adds these corners to the
sign-off one (not kept in the repository). Every row of both benches was met.

.. list-table:: Crossing runs, worst figures
   :header-rows: 1

   * - Crossing
     - fc_hi_max
     - fc_lo_min
     - worst ripple
     - least attenuation
     - least DC gain
     - least CM margin
   * - ss, 1.98 V, -20 C, res and cap high
     - 22.7 MHz
     - 2.51 MHz
     - 0.84 dB
     - 36.1 dB
     - 47.5 dB
     - 88.5 deg
   * - ss, 1.62 V, 85 C, res and cap low
     - 23.8 MHz
     - 2.59 MHz
     - 1.23 dB
     - 37.7 dB
     - 42.1 dB
     - 87.7 deg
   * - ff, 1.98 V, -20 C, res and cap high
     - 23.9 MHz
     - 2.58 MHz
     - 0.80 dB
     - 36.2 dB
     - 47.5 dB
     - 88.4 deg

Fast and hot at low supply is the ff_hot corner of the sign-off itself. The
bias generator's own check deck was not run at the crossings.

14. Every bench at four crossings, and bad inputs
=================================================

Every bench of the configuration was run once outside CI at four crossings
of the specification's ranges that the corner list does not hold. Each run
is ``signoff sim CONFIG BENCH --corner C --samples 0`` on the schematic view
with estimated wire loads, where CONFIG is a temporary configuration that
includes signoff/derivedladder.toml and adds the crossings as corners. The
configuration and its runs are not kept in the repository. These runs were
made before gm_cell was drawn, with the in-phase pairing, the sizes of
note 16 and lead resistors of 0.28 ns; they have not been repeated on the
extracted cell. The crossings are listed below.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - A
     - ss
     - 1.98 V
     - -20 C
     - high
   * - B
     - ss
     - 1.62 V
     - 85 C
     - low
   * - C
     - ff
     - 1.98 V
     - -20 C
     - high
   * - D
     - ff
     - 1.62 V
     - -20 C
     - low

Every row of the noise, im3, supply, func, startup, latch, ac and cell
benches was met at every crossing. The one figure beyond a bar is the
stretch goal for noise at the lowest setting at B (195 uV rms against
180 uV rms), which gates nothing. The rows that the specification holds at tt
alone (idd_hi_max, function_reject_tt and function_pass_tt) were judged at
the crossings as well and are given for information. The figures are listed
below against their rows.

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - A
     - B
     - C
     - D
   * - fc_lo_min
     - at most 4.0 MHz
     - 2.52
     - 2.64
     - 2.58
     - 3.23
   * - fc_lo_max
     - at least 7.5 MHz
     - 11.58
     - 12.03
     - 12.15
     - 15.33
   * - fc_hi_min
     - at most 7.0 MHz
     - 5.04
     - 5.30
     - 5.16
     - 6.48
   * - fc_hi_max
     - at least 14 MHz
     - 22.50
     - 23.72
     - 23.56
     - 30.04
   * - tune_span_lo, tune_span_hi
     - at most 12
     - 9.09
     - 9.09
     - 9.09
     - 9.09
   * - ripple_lo_min
     - at most 2.0 dB
     - 0.71
     - 0.96
     - 0.68
     - 0.90
   * - ripple_lo_max
     - at most 2.0 dB
     - 0.64
     - 1.35
     - 0.62
     - 1.15
   * - ripple_hi_min
     - at most 2.0 dB
     - 0.88
     - 1.37
     - 0.83
     - 1.22
   * - ripple_hi_max
     - at most 2.0 dB
     - 0.72
     - 1.44
     - 0.72
     - 1.09
   * - atten_lo_min
     - at least 30 dB
     - 37.25
     - 37.84
     - 37.23
     - 37.80
   * - atten_lo_max
     - at least 30 dB
     - 37.22
     - 37.52
     - 37.20
     - 37.57
   * - atten_hi_min
     - at least 30 dB
     - 37.01
     - 37.45
     - 37.00
     - 37.44
   * - atten_hi_max
     - at least 30 dB
     - 36.67
     - 37.12
     - 36.69
     - 37.23
   * - fc_cm_shift
     - at most 5 %
     - 0.003
     - 0.10
     - 0.009
     - 0.035
   * - cm50_shift_lo_min
     - at most 3 %
     - 0.20
     - 0.17
     - 0.53
     - 0.13
   * - cm50_shift_hi_max
     - at most 3 %
     - 0.010
     - 0.31
     - 0.025
     - 0.10
   * - cm50_ripple_lo_min
     - at most 2 dB
     - 0.72
     - 0.98
     - 0.68
     - 0.91
   * - cm50_ripple_hi_max
     - at most 2 dB
     - 0.72
     - 1.45
     - 0.72
     - 1.09
   * - noise_lo_min (stretch 180)
     - at most 250 uV rms
     - 142.4
     - 195.4 (stretch missed)
     - 137.2
     - 155.0
   * - noise_hi_max (stretch 180)
     - at most 250 uV rms
     - 116.6
     - 163.5
     - 113.4
     - 128.0
   * - im3_hi_max (stretch -42)
     - at most -36 dBc
     - -53.1
     - -55.0
     - -51.9
     - -49.1
   * - cm_pm_lo_min
     - at least 55 deg
     - 87.1
     - 86.0
     - 86.9
     - 85.8
   * - cm_pm_hi_max
     - at least 55 deg
     - 89.3
     - 88.7
     - 89.0
     - 88.5
   * - gain_lo_min
     - at least 40 dB
     - 49.0
     - 45.7
     - 48.7
     - 46.8
   * - gain_hi_max
     - at least 40 dB
     - 48.7
     - 45.9
     - 48.3
     - 46.4
   * - sat_margin_hi_max
     - at least 50 mV
     - 156.3
     - 98.1
     - 75.4
     - 160.3
   * - integ_excess_hi_max
     - at most 1.4 deg
     - -0.70
     - 1.06
     - -0.71
     - 0.57
   * - idd_hi_max (tt only)
     - at most 3.0 mA
     - 2.14
     - 2.14
     - 2.15
     - 2.14
   * - function_reject, function_reject_tt
     - at least 30 dB
     - 53.6
     - 53.5
     - 53.1
     - 50.0
   * - function_pass, function_pass_tt
     - at least -6 dB
     - -0.35
     - -0.39
     - -0.34
     - -0.30
   * - range_cm_step
     - at most 50 mV
     - 31.7
     - 35.9
     - 28.9
     - 31.0
   * - startup
     - at most 20 us
     - 2.51
     - 2.00
     - 2.70
     - 2.00
   * - latch_release
     - at most 20 us
     - 1.52
     - 1.82
     - 1.26
     - 1.02

Three printed figures that have no row stand out. They are listed below.

.. list-table:: Figures without a row at the crossings
   :header-rows: 1

   * - Figure
     - A
     - B
     - C
     - D
   * - accm.cm100_shift_hi_max_pct
     - 0.033 %
     - 100 % (filter lost)
     - 0.054 %
     - 0.28 %
   * - accm.cm100_ripple_hi_max_db
     - 0.72 dB
     - 46.4 dB
     - 0.72 dB
     - 1.09 dB
   * - cell.sat_margin_lo_min_mv
     - 25.5 mV
     - 48.8 mV
     - -46.1 mV
     - 133.9 mV

At B, with the source common mode 100 mV below VCM at the highest setting,
the ac bench found a DC gain of -98 dB. A fresh operating point at that
setting, from a copy of the generated deck with the same .nodeset run with
``ngspice -b``, landed on the same state. I2 and the outputs rest at 0.38 V and V3 at 1.55 V, and cell
4 carries 0.3 uA of tail current against 43 to 55 uA in the other cells. This
is a latched state of the kind described in note 11, a pair cut off while its
shares stay on. Whether a working state also exists there was not searched.
An operating point from a copy of the cell bench's deck shows that at C the
replica input device of gm_ctrl (Mri) runs in triode at the lowest setting
(Vds 34 mV, Vdsat 81 mV). Its gate sits at VCM (1.19 V at 1.98 V) while its
drain (the ITUNE node) sits at only 0.58 V. The replica tail keeps 0.53 V
across it, so the copied tail current holds and every cut-off row is met.

The bias generator's deck was run with ``ngspice -b`` on copies of
benches/bias_gen_op.sp, one for each crossing. The .lib line was replaced by
the kit's include files for the process, resistor and capacitor corner,
because the sections of the combined library keep nominal resistors and
capacitors. The unchanged deck was run at tt for reference. The deck has no
rows, and its figures are listed below as in section 2.4 of the bias_gen
datasheet.

.. list-table:: bias_gen_op.sp at the crossings
   :header-rows: 1

   * - Corner
     - ITUNEk error at 2 uA
     - ITUNEk error at 20 and 60 uA
     - IBIASk error
     - VCM
     - VDD - VBPC
     - VBNC
     - Supply at 60 uA
     - Least margin
   * - tt
     - 3.40 %
     - 0.53 %
     - 0.39 %
     - 1.080 V
     - 0.887 V
     - 1.257 V
     - 39.8 uA
     - 103 mV
   * - A
     - 1.71 %
     - 0.28 %
     - 0.39 %
     - 1.188 V
     - 1.022 V
     - 1.250 V
     - 39.8 uA
     - 110 mV
   * - B
     - 4.78 %
     - 1.15 %
     - 0.27 %
     - 0.972 V
     - 0.916 V
     - 1.351 V
     - 40.0 uA
     - 117 mV
   * - C
     - 1.92 %
     - 0.35 %
     - 0.55 %
     - 1.188 V
     - 0.849 V
     - 1.171 V
     - 39.5 uA
     - 88 mV
   * - D
     - 1.76 %
     - 0.25 %
     - 0.30 %
     - 0.972 V
     - 0.849 V
     - 1.170 V
     - 40.4 uA
     - 84 mV

The copy error is largest at 2 uA, which lies below the filter's lowest
setting of 5.5 uA, and at B it reaches 1.15 % at 20 uA. The tt row differs
from the datasheet's table (0.48 %), which was run with the earlier MNBN1
and has not been rerun. The least room under the cell cascodes is 0.157 V
for the PMOS source at 80 uA and 0.442 V for the NMOS sink at 80 uA, both
at D.

Bad inputs were run on the whole filter at tt, ss_cold and ff_hot. Each is a
transient of 6 us from a settled start (the operating point with the
benches' .nodeset) in a small deck written after benches/supply.sp and
benches/func.sp, with a 1 MHz tone of 50 mV peak through the 2 kohm source
and the 1 pF loads. The gain is taken over the last four periods, and the
supply current, the output common mode, the CMFB trim current and the least
Vds - Vdsat of every cell's tails, pairs, shares, cascodes and sinks are
printed. Where ITUNE is not the input under test, it is 50 uA with RANGE
high, the highest setting. The decks were run with ``signoff sim`` on a
temporary configuration that adds them as benches, on the schematic view
with estimated wire loads, and are not kept. VCM is 1.080 V at tt and
0.972 V at ss_cold and ff_hot. The results are listed below.

.. list-table:: Bad inputs from a settled start
   :header-rows: 1

   * - Input
     - Corner
     - Supply
     - Output CM - VCM
     - 1 MHz gain
     - State
   * - none (highest setting)
     - tt
     - 2.14 mA
     - +7.9 mV
     - -0.19 dB
     - least margin 131 mV
   * - none (highest setting)
     - ss_cold
     - 2.12 mA
     - +0.7 mV
     - -0.18 dB
     - least margin 111 mV
   * - none (highest setting)
     - ff_hot
     - 2.15 mA
     - +14.8 mV
     - -0.24 dB
     - least margin 125 mV
   * - ITUNE 0, low range
     - tt
     - 0.287 mA
     - +1.9 mV
     - -147 dB
     - no signal path, outputs held by the CMFB (sink floor 10 uA, trim
       9.4 uA)
   * - ITUNE 0, low range
     - ss_cold
     - 0.277 mA
     - +1.8 mV
     - -149 dB
     - as at tt
   * - ITUNE 0, low range
     - ff_hot
     - 0.289 mA
     - +2.3 mV
     - -99 dB
     - as at tt
   * - ITUNE 0, high range
     - tt
     - 0.287 mA
     - +1.9 mV
     - -146 dB
     - as in the low range
   * - ITUNE 0, high range
     - ss_cold
     - 0.277 mA
     - +1.8 mV
     - -149 dB
     - as in the low range
   * - ITUNE 0, high range
     - ff_hot
     - 0.290 mA
     - +2.2 mV
     - -88 dB
     - as in the low range
   * - ITUNE 100 uA, low range
     - tt
     - 2.29 mA
     - +100 mV
     - -0.39 dB
     - sinks 18 mV from triode, trim 2.7 to 3.1 uA
   * - ITUNE 100 uA, low range
     - ss_cold
     - 2.21 mA
     - -109 mV
     - -10.9 dB
     - a PMOS cascode of cell 4 149 mV into triode, one trim at 0 uA,
       H2 -37 dBc
   * - ITUNE 100 uA, low range
     - ff_hot
     - 2.28 mA
     - +145 mV
     - -1.26 dB
     - a PMOS cascode of cell 2 17 mV into triode, trim 1.3 to 1.9 uA
   * - ITUNE 100 uA, high range
     - tt
     - 3.98 mA
     - +80 mV
     - -0.49 dB
     - sinks of cell 3 21 mV into triode, trim 3.4 to 4.2 uA
   * - ITUNE 100 uA, high range
     - ss_cold
     - 3.45 mA
     - -617 mV
     - -60.7 dB
     - latched, I2 and the outputs at 0.35 V, V3 at 1.55 V
   * - ITUNE 100 uA, high range
     - ff_hot
     - 3.96 mA
     - +111 mV
     - -1.19 dB
     - sinks of cell 3 42 mV into triode, trim 2.2 to 3.2 uA
   * - IREF open
     - tt
     - 0.010 mA
     - -52 mV
     - -129 dB
     - bias currents stopped, outputs floating, ITUNE pin at 15 V
   * - IREF open
     - ss_cold
     - 0.008 mA
     - -52 mV
     - -155 dB
     - as at tt, ITUNE pin at 24 V
   * - IREF open
     - ff_hot
     - 0.088 mA
     - +184 mV
     - -137 dB
     - as at tt, ITUNE pin at 4.8 V
   * - RANGE at 0.9 V
     - tt
     - 1.31 mA
     - +12.6 mV
     - -0.18 dB
     - unit B part on (branch 33 uA against 60 uA), least margin 168 mV
   * - RANGE at 0.9 V
     - ss_cold
     - 2.12 mA
     - +0.5 mV
     - -0.18 dB
     - acts as the high range (branch 59 uA)
   * - RANGE at 0.9 V
     - ff_hot
     - 1.74 mA
     - -128 mV
     - -83 dB
     - latched, V1 at 0.39 V, I2 at 1.52 V, V3 at 0.36 V, trims at 0 and
       18.3 uA

With ITUNE at zero the filter passes no signal, and nothing saturates or
floats. The sink floor from IBIAS keeps the CMFB alive, so the outputs stay
within 3 mV of VCM at 0.28 to 0.29 mA. With ITUNE at 100 uA the tone passes
at tt and ff_hot in both ranges, with the output common mode 80 to 145 mV
above VCM and the sinks or PMOS cascodes at the edge of triode. At ss_cold
twice the top current leaves no room at 1.62 V. The tails and folding shares
carry twice their top current, and in the low range a PMOS cascode of cell 4
sits 149 mV into triode, one trim is at zero and the gain falls to -10.9 dB.
In the high range the ladder rests in a latched state. With IREF open every bias current stops (VBPC rises to
VDD and VBNC falls to 0.24 to 0.38 V), so the outputs float at a level set by
leakage. The ITUNE copies then have no path to ground, and the bench's ideal
ITUNE source drives its pin far above VDD. A real source would rise to its
own compliance. With RANGE at 0.9 V unit B runs part on at tt (branch 33 uA)
and fully on at ss_cold, and the tone passes at both with a cut-off that was
not measured. At ff_hot the trims run to both ends and the ladder latches.

The power-up ramp of benches/startup.sp was run with ITUNE at zero, and two
further cases were run to see whether the latched states above are also
reached from 0 V. Each is a copy of the deck with only its sources changed,
run with ``signoff sim`` and the project's meas/startup.tcl over 24 us. The
end values are taken over the last microsecond, as listed below.

.. list-table:: Power-up with bad inputs
   :header-rows: 1

   * - Input
     - Corner
     - Output CM settles at
     - End output CM
     - 1 MHz gain at the end
   * - ITUNE 0, low range
     - tt
     - 2.3 us
     - 1.082 V
     - -104 dB
   * - ITUNE 0, low range
     - ss_cold
     - 2.5 us
     - 0.974 V
     - -117 dB
   * - ITUNE 0, low range
     - ff_hot
     - 1.8 us
     - 0.974 V
     - -108 dB
   * - ITUNE 100 uA, high range
     - tt
     - 1.9 us
     - 1.160 V
     - -0.49 dB
   * - ITUNE 100 uA, high range
     - ss_cold
     - 1.8 us
     - 1.037 V
     - -78.6 dB
   * - ITUNE 100 uA, high range
     - ff_hot
     - 1.4 us
     - 1.083 V
     - -1.19 dB
   * - RANGE at 0.9 V, highest setting
     - ff_hot
     - 14.1 us
     - 0.782 V
     - -106 dB

With ITUNE at zero the outputs settle at VCM and carry no tone. The settle_us
of meas/startup.tcl (19 to 22 us) then follows a residue below 1 uV and
means nothing.
At ss_cold with ITUNE at 100 uA in the high range, and at ff_hot with RANGE
at 0.9 V, power-up also ends with the filter lost. Those two cases are
therefore not only an artefact of the operating-point search.

The following runs were not made. The mismatch rows (samples = 20) were not
run at the crossings, and the model_fc rows have no bench yet. No run used an
extracted view. The bad inputs were not run at the crossings or at ss_hot and
ff_cold, the cut-off was not measured for any bad input, and IREF open was
not run from power-up.

15. In-phase pairing of the input devices
=========================================

IM3 at the 14 MHz setting stayed open after the four attempts of note 9,
because each input pair saw the whole of its own input. The tails were
rewired so that each holds two gates that are in phase in the passband, one
from each input, with drains on opposite fold nodes: (INAP, INBN) on taa and
tab, (INAN, INBP) on tba and tbb. The cell still forms gm (a + b), every
subtracted state is still crossed at the instance, and node 1 became XG1 on
(IN, -V1) and XG2 on (IN, -I2). No device was resized for this step. The
first runs on the rewired schematic gave -53.7 dBc at tt at the 14 MHz
setting (-28.4 dBc before), and every ac row at tt stayed met. This is the
fifth attempt at im3_hi_max, and it meets the row at every corner (note 16
gives the figures after the later resizing).

Because every pair now compares two ladder nodes, the nodes must sit at the
input common mode. A pair of res_high_po arms (94 kohm each) from INP and
INN senses it at node vcmi, which a 2 pF MIM filters, and every cell's VCM
pin (CMFB reference and replica gate) is tied there. The arms load the
2 kohm source by 0.09 dB. The VCM pin of the filter still carries bias_gen's
0.6 VDD for the source stage.

16. Noise at the lowest setting and DC gain at ff_hot
======================================================

With the new pairing the lowest setting read 246 uV at ff_hot (the plan
aims at 200 uV) and the least DC gain was 40.4 dB (the plan aims at 43 dB).
At ff_hot the sinks gave 34 % of the noise, the unit A shares 17 %, the
trims 15 % and the input devices 29 %. The PMOS cascodes sat 57 mV above
saturation at the lowest setting, which set the gain. The steps below were
taken in order, each run with the noise and cell benches at ff_hot and
ss_hot on the schematic view.

.. list-table:: Steps on noise and gain
   :header-rows: 1

   * - Step
     - Noise lo_min, ff_hot
     - Gain lo_min / hi_max, ff_hot
     - Outcome
   * - starting point
     - 246 uV
     - 40.4 / 42.6 dB
     -
   * - sinks and their diodes L = 4 to 8 um
     - 222 uV
     - 40.4 / 41.7 dB
     - kept
   * - MNBN1 in bias_gen L = 4 to 8 um (VBNC 1.03 to 1.27 V at ff_hot)
     - 217 uV
     - 40.5 / 42.4 dB
     - kept, the sinks regain 0.19 V
   * - MPBP1 L = 1 to 1.5 um (VBPC lower)
     - 224 uV
     - 32.5 / 39.5 dB
     - wrong direction, reverted
   * - MPBP1 L = 0.7 um (VBPC higher)
     - 215 uV
     - 43.7 / 40.3 dB
     - the shares lose the top setting
   * - PMOS cascodes m = 4 to 6
     - 217 uV
     - 41.7 / 40.7 dB
     - reverted
   * - tuned sink part 0.75 to 0.5 of the tail (Mkc m = 3 to 2, Msc and
       Mscb m = 7 to 6), MPBP1 L = 0.75 um
     - 210 uV
     - 43.5 / 44.5 dB
     - kept, 60 uA branch at the top, 2.14 mA supply
   * - sinks W = 5 to 2.5 um, trims and DDA loads L = 1 to 2 um
     - 189 uV
     - 44.6 / 44.2 dB
     - kept
   * - lead resistors 0.227 to 0.28 ns
     -
     -
     - integrator excess phase 1.44 to 1.09 deg at ff_hot

The output branch at the 14 MHz setting is then 25 uA (ff_cold) to 39 uA
(ss_hot). The rest of the run at five corners is in the README.

17. Source common mode 100 mV low at the slow corners
=====================================================

With the source common mode 50 mV either side of VCM every ac row holds at
every corner (rows cm50_shift_* and cm50_ripple_*). At 100 mV below VCM, the
highest setting of the high range has no working state at ss_cold and
ss_hot. From the working state the ladder falls into a latched state with
node 2 high and node 3 low within a few microseconds, and from the state
with node 2 low and node 3 high it stays there. At 75 mV below VCM it works.
The tails then sit at the edge of triode, and a cell whose other input rises
takes up to 12 % more tail current than its replica sets, more than the
CMFB trim (0 to 17 uA) can return. The accm bench prints this case as a 100 %
shift, cm100_shift_hi_max_pct.

Three changes were tried at ss_cold and ss_hot, each from both latched
states. None was kept.

.. list-table:: Attempts at the 100 mV case
   :header-rows: 1

   * - Change
     - Result
   * - trim twice the DDA load (range 0 to 33 uA)
     - released, but the outputs sat 60 mV above the input common mode and
       the noise at the lowest setting rose to 233 uV at ff_hot
   * - DDA tails m = 2 to 3
     - still latched in the high range, outputs 40 mV above the input
       common mode
   * - tails and their copies W/L = 10/4 (less drain-voltage dependence)
     - still latched in the high range

The input common-mode range is therefore stated as VCM -75 mV to VCM
+100 mV at the top setting of the slow corners, and the full span of
+-100 mV elsewhere.

18. Release from the latched states
===================================

The latch bench starts the ladder in each of the two latched states (node 3
low and node 2 high, met in note 11; node 2 and the output low and node 3
high, met in note 17) through .ic on every state node, with the source
common mode at VCM and 50 mV either way at the highest setting, and at VCM
at the lowest setting. A run that ends latched or still moving reads as its
full length (30 us). Every run released at every corner, the slowest in
6.4 us (ss_cold, node 2 low, 50 mV below VCM). The row latch_release holds
it at 20 us. The latched states seen in the bad-input runs of note 14
(RANGE at mid-supply at ff_hot, ITUNE at twice its top at ss_cold) last only
while the input is bad, since the same states release once the inputs are
valid again.

19. Wiring of the drawn cell on the folding nodes
=================================================

The extracted gm_cell carries about 145 fF of wiring on each folding node
and 50 fF on each output, against the 5 fF a net of the wire-load estimate.
Most of it is the first metal that the kit's generators run along the 40 um
shares and 24 um cascodes. The folding pole fell, and the integrator excess
phase at the highest cut-off rose from 1.09 to 2.39 deg at ff_hot (1.37 deg
at tt). The series resistors were lengthened to 0.48 ns, which brings it to
1.10 deg at ff_hot and -1.60 deg at ss_cold; every ripple row stays below
1.8 dB on the extracted cell. The figure is signed: at ss_cold, where the
poly resistor runs high against the folding pole, the integrator has a
phase lead of 1.60 deg, larger in size than the 1.4 deg that the row
integ_excess_hi_max allows a lag. The row bounds the lag that raises the
band-edge peak; a lead lowers that peak, and the ripple at ss_cold is at
most 1.10 dB. The cell bench lists the figure as printed (signed) in the
configuration.

20. Device quantities on the extracted cell
===========================================

Extraction renumbers the cell's devices and splits every multiplier into
single units, so the benches could no longer read a device by its schematic
name. The branch bench saves every device current of one operating point
(.options savecurrents) and its post script finds the NMOS cascodes of each
cell by their nets in the simulated netlist. The benches that read tail
margins and cascode currents (cell, im3 and func) use bench copies of those
devices (benches/sense.inc), driven through unity voltage-controlled
sources with the voltages of the drawn devices' own nets. A copy has its
original's model and size, which a test holds to the netlist, but none of
its mismatch, so those figures are only taken at the corners. The benches
now need the extracted cell's net names (x1_fp for x1/fp) and no longer run
with ``--schematic``.

21. Two review rows read on the drawn cell
==========================================

The in-phase rejection of the cell (a and b driven together in the
subtracting sense) is capped at 120 dB on the schematic, where the two
paths are exactly equal. On the extracted cell it falls by 20 dB a decade
from 1 MHz, through the unequal wiring of the a and b gates, to 58 dB at
10 MHz and 36 dB at 1 GHz (lowest setting, tt). The row inphase_reject
(at least 40 dB over the whole sweep to 1 GHz) is therefore missed and
stays open in the pending list. The row inphase_band holds the same 40 dB
up to the func bench's 40 MHz reject tone, which covers the passband and
the transition band of every setting and still reads a b input wired with
the wrong sign (-6 dB). No change to the gate wiring has been tried yet.

The folding cascode current in the func run fell to 20 % (ff_cold) to 40 %
(ss_hot) of its rest a few ns after the RANGE edge, with no input as well,
under the 33 % of row fold_min_func at tt, ss_cold and ff_cold. The minimum
size tail switches joined unit B's tail gate to ITUNE within nanoseconds,
so unit B's input devices drew their current before SHAREB, whose share
diode and four 40 um shares follow the tail gate through Mscb, could supply
it; the folding cascodes carried the difference. The tail switches Mtgtn
and Mtgtp were made W/L = 0.42/1 (1/0.15 before), which slows the rise of
the tail gate so that the share keeps up. The func bench at the five
corners (``signoff sim``) then gave a least folding current of 45.2 %
(ss_cold) over the whole run, with the edge included, and the output
common-mode step through the RANGE change rose from 37.7 to 40.2 mV at
ff_hot (at most 50 mV). The row fold_settled_func holds the same 33 %
before the edge and from 1 us after it, and the im3 bench judges the branch
with the tones and the 100 mV blocker at the 14 MHz setting (row
fold_min_im3).

22. Real-number model
=====================

The model (``rtl/derivedladder.sv``) integrates the ladder's differential
state equations with one explicit step a fixed time step. Each cell drives
a folding-pole state from gm (x - a3 x^3), each node holds its MIM pair
behind its series resistor, and nodes V1 and V3 are solved together through
the bridging pair. Its characterisation comes from ``meas/characterise.tcl``
at the corner of the run, and the model bench (``meas/model.tcl``) compares
its step-response cut-off with the ac deck on the transistor ladder. The
model_fc rows were met at the first whole run of the bench, so no attempt
at them is recorded. The figures below are from ``signoff sim`` runs of
the model bench on 2026-12-23.

==========  ==========  ==========  ==========  ==========  ==========
Setting     tt          ss_hot      ss_cold     ff_cold     ff_hot
==========  ==========  ==========  ==========  ==========  ==========
lo_min      0.10        0.15        0.09        0.08        0.13
lo_max      0.17        0.17        0.23        0.16        0.09
hi_min      0.18        0.19        0.18        0.23        0.20
hi_max      0.20        0.28        0.32        0.12        0.10
==========  ==========  ==========  ==========  ==========  ==========

The table gives the absolute cut-off error in percent. Two trials with an
edited copy of the typical characterisation, at the highest setting, a
step of 2 ps and a record of 3 us, show what the folding pole and the series
resistors do. With the series resistors at 10 ohm the model read 24.69 MHz
(5.6 % above the transistors' 23.39 MHz). With the resistors at 10 ohm and
every tau at 0.02 ns, close to ideal integrators, it read 23.19 MHz
(0.9 % below).

The following faults were met while the model was built.

- Icarus 13 takes no unpacked array parameter and passes no string
  parameter from a parent's parameter to an instance. The tuning law is
  therefore read at time zero from the characterisation file into queues,
  and the bench harnesses give the file name as a macro.
- The first version called automatic tasks and looked up the tuning law at
  every step, and ran 16 000 steps a second. Static tasks, and a lookup
  only when ITUNE, IREF or RANGE moves, raised that to 36 000.
- At a step of 20 ps the cut-off of a 40 MHz setting (hand
  characterisation) read 0.17 % above a 5 ps step, and 1 % above at 100 ps.
  A semi-implicit order (node voltages recomputed from the new cell currents
  before the capacitors move) gave an error of the same size and opposite
  sign and a worse band-edge peak, so it was dropped. The model now stops
  when the step exceeds a fifth of its shortest time constant (0.17 ns at
  tt, the bridging pair through its two series resistors), which the 20 ps
  default meets.
- bias_gen's operating point converges only through gmin stepping (about
  0.5 s a solve), so a DC sweep of the third-order term would take 10 to
  20 minutes over the 20 tuning points. The sweep is a transient ramp of
  10 us per 5 mV step instead. Against a true DC sweep at tt, a3 agreed to
  6.5893 against 6.5908 per V2 at the lowest setting and 1.1945 against
  1.1952 at the highest. That check was not repeated at other corners.

The model's own reach of each range is held at tt by rows model_reach_lo
and model_reach_hi, at 10.6 and 19.8 MHz. At ss_hot the highest cut-off
runs 0.78 (low range) and 0.776 (high range) of tt on transistors, so these
bounds leave 10 % of reach there. The planted fault itune_copy_halved draws
bias_gen's ITUNE/4 reference unit (MNTO) at half width. In one run of the
model bench on a patched copy at tt, the model's highest cut-off of the
high range fell from 23.35 to 15.44 MHz and the transistors' from 23.39 to
15.43 MHz, and model_reach_hi and model_reach_lo both failed.

The model's IM3 at its 14 MHz setting at tt is -52.8 dBc against -53.2 dBc
from the transistor im3 bench. The model takes its cubic from a drive in
the difference sense only, with the tails held still, so this agreement
was not expected to hold at every corner, and it was not checked there.

23. Power-down and the mode inputs
==================================

PD and RANGE enter bias_gen through Schmitt-trigger inverters (thresholds
0.72 and 1.16 V at 1.8 V and tt, from a 20 us ramp of a stand-alone copy)
and a second inverter, so the cells see a clean level at any input
voltage. With PD high, bias_gen shorts IREF and ITUNE to VSS through
nfet_01v8 switches of W/L = 2/0.15 (about 10 mV at 60 uA), opens the VCM
divider with a PMOS of W/L = 10/0.15 at its top, pulls VCM and VBNC to VSS
and pulls VBPC and the gates of the IBIAS and ITUNE copy sources to VDD.
In each cell a local inverter makes pdb, and small switches pull OUTP,
OUTN, ITUNE and IBIAS to VSS and the share gates and CMO to VDD. Every state
node is the output of at least one cell, so the output shunts of the five
cells reach V1, I2, V3 and the output, and the bridging pair with them.

The pd bench raises PD from the working state (after 4 us) and from each of
the latch bench's latched states (at 0.2 us, before either can release by
itself), holds it for 8 us with IREF and ITUNE still driven, and lowers it.
The supply current is the mean over the last 2 us of power-down. Wake-up is
taken from the falling edge to the later of two times: the output common
mode within 10 mV of its final value, and the last 1 MHz window (one period,
slid by a tenth of a period) more than 0.1 dB off the final gain. On the
schematic view the bench gave 0.18, 1.36 and 0.14 uA at tt, ff_hot and
ss_cold, and wake-up in 2.1 to 2.5 us from every start. The first run on the
extracted gm_cell and bias_gen gave 0.03 uA and 2.3 us at tt. The rows
pd_idd_tt (1 uA), pd_idd (5 uA at every corner) and wake (5 us) judge it.

With RANGE held at half the supply from the ramp, the filter came up in one
range at every corner (rangemid bench, 2.0 to 2.6 us, 1 MHz gain -0.19 to
-0.24 dB on the schematic view). With ITUNE at 64 uA in the high range it
started in 2.0 to 3.3 us at every corner with -0.21 to -0.33 dB of gain
(itune64 bench). Both are rows. A Schmitt input held between its thresholds
draws crossbar current through its feedback devices, up to 53 uA at the
middle of a ramp at tt; the filter still works, and a pin held there is a
fault of the driver.

24. bias_gen drawn
==================

bias_gen is drawn by ``layout/bias_gen.tcl`` in six rows, 103.1 um by
295.1 um: the IREF and ITUNE input units with their cascodes and dummies,
the IBIAS sources, the ITUNE/4 reference and its five copies with their
cascodes, the PMOS and NMOS devices of the mode inputs and power-down, and
the VCM divider (RCM5 RCM2 RCM4 RCM1 RCM3 between dummies) with RT and the
2 pF MIM. The IREF, ITUNE input, IBIAS and divider groups are exactly
common-centroid. The ITUNE/4 row (MPT4 MPT2 MPT0 MPT1 MPT3 MPT5) is not:
six single devices leave the reference 0.6 of a pitch from the copies'
centroid at best. Splitting each device in two would need m = 2, whose
copies share one mismatch draw in ngspice, so it was not done.

``signoff/bias_gen.toml`` holds the block's own row, itune_copy_err: the
largest departure of ITUNE1 to ITUNE5 from ITUNE/4 with the outputs held at
0.45 and 0.8 V, at 5.5 and 50 uA. The extracted block gives 1.84 % at tt and
3.12 % at ff_hot (5.5 uA, outputs at 0.45 V) against a limit of 3.5 %; at
50 uA it is at most 0.44 %. Most of the error comes from MNTO, whose drain
sits 0.24 V above the input diodes' at the lowest current. The planted
fault itune_copy_halved now draws MNTO at half width in the layout as well,
since the filter simulates the extracted block, and the block's own row
reads 52 to 56 % with it. The power-down fault vcm_divider_closed ties the
divider switch's gate to VSS in schematic and layout. In power-down VCM is
then held at VSS across two divider units, and the pd bench read 23.5 uA
at tt on the schematic view.

25. In-phase rejection on the drawn cell
========================================

The row inphase_reject (at least 40 dB over the whole sweep to 1 GHz) was
missed at 36.1 to 37.2 dB on the first drawn cell, and note 21 put it down
to the gate wiring. Two attempts were made on the layout, each measured
with the cell bench (``signoff sim``) at tt and ff_cold.

1. The four input gate tracks were put on one span in the order VCM, VSS,
   INAP, INBN, INBP, INAN, so that each tail's two gates have the same
   length and crossings and VSS shields VCM from the inputs. The figure
   moved from 36.60 / 36.20 dB to 36.41 / 36.05 dB (tt / ff_cold).
2. Copies of the extracted netlist with parts of its coupling capacitance
   removed, run in the in-phase rig at tt and the lowest setting, showed
   the cause. Without the 66 couplings of the input nets the figure read
   36.2 dB; without only the eight couplings between the tail nodes and the
   folding nodes it read 52.0 dB. Summed the way the in-phase drive excites
   them (taa + tab - tba - tbb), the tail tracks coupled 2.5 fF more to fn
   than to fp. The tail tracks were moved next to the devices, with the
   folding nodes beyond them on the same span, which brought the imbalance
   to 0.15 fF. The figure rose to 50.82 / 51.11 dB, and to at least
   50.8 dB at all five corners.

The second layout is kept. It adds a little folding-node capacitance: the
integrator excess phase at ff_hot moved from 1.10 to 1.15 deg (row at
1.4 deg), and every other cell figure moved by less than 0.05 dB or
0.1 deg. No third attempt was needed, and the row left the pending list.

26. ladder_rc drawn
===================

The MIM pairs, their series resistors, the floating pair and the input
common-mode sense are now one drawn leaf block, ladder_rc, in place of the
hand-written devices of the ladder. Every capacitor is built from one unit
MIM of 14.25 by 14.25 um (414.7 fF), chosen so that C2 is exactly two units
a side, one with its top plate on V1 and one on V3, which gives V1 and V3
the same bottom-plate load on both sides. The other capacitors take 9, 10,
12, 8 and 4 full units (C1, L2, C3, L4 and the sense MIM) and one shorter
unit of the same width. The kit's generator draws MIMs of 30 um at most, so
the earlier single MIMs of 31.5 to 50 um could not have been drawn as they
were. The array has eight rows of twelve columns around a central spine
with p and n crossed over it, a ring of dummies and a dummy column either
side of the spine. The block is 290.5 um by 172.2 um.

On the schematic every capacitor is within 0.05 % of the single MIM it
replaces. Extracted, the grounded pairs read 2.0 to 2.4 % above their
targets and C2 1.9 % above, with 1.7 to 40 fF on the ladder ports. Part of
this is Magic counting the metal4 and metal5 straps over a top plate as
capacitance to the bottom plate, which the top plate screens; the filter
is simulated with the extracted figure as it stands. The cut-off at tt fell
by about 2 %, and every row at tt stayed met. The block's own row,
ratio_err_max (at most 1 %), compares each pair's capacitance ratio to C1
with the prototype's and reads 0.56 to 0.64 % over the corners on the
extracted block, worst for C2 on the n side. L4 is judged by its MIM part,
because the 1 pF ADC load outside the block does not follow the MIM corner.
The planted fault c1p_unit_without_via4 leaves out the via from one C1 unit's
top plate to its strap and is caught by LVS.

27. Characterisation of the drawn passives
==========================================

The model's characterisation read each capacitor and resistor of the
hand-written ladder by its instance name. Extraction renames devices and
splits the capacitors into units, so the passives are now read from AC runs
of the ladder_rc netlist that the filter simulates. One copy of the block is
made for each node port, with that port driven and every other port held at
0 V through its own source. At each port u = Y / (j w) equals
Cw + C / (1 + j w R C), and Im(u) / (w (Re(u) - Cw)) is -RC at every
frequency, so two frequencies a decade apart (100 MHz and 1 GHz, either
side of the series resistors' zero) give the node-side capacitance, the
capacitor and the resistor in closed form. The bridging pair is read from
the current that V1 drives into V3, and the sense time constant from a copy
with INP and INN driven together. The first run used ``ac lin 2``, which
ngspice turns into a single point; the sweep is now one point a decade. On
the schematic block the model's cut-off agreed with the transistors within
0.12 % at tt, and on the extracted block within 0.26 %. A run of the model
bench at the other four corners with ``signoff sim`` on the same circuit
gave at most 0.32 % (ff_cold, lowest setting of the high range).

28. Operating points and the latch release after the drawn blocks
=================================================================

The first whole run with every leaf block extracted (``.ci/run`` on a clean
clone of ce6bc45) met every row, with two findings.

In 16 runs of the ac, noise, im3 and accm benches (at ss_cold, ss_hot and
ff_hot, and five mismatch seeds at tt) the operating point converged only
through ngspice's transient fallback, after gmin and source stepping
failed. Before power-down and the drawn blocks this was seen in one im3 and
one accm run at ss_cold. The new nodes (the Schmitt triggers with their
feedback, the PD inverters and the pull devices) are the likely cause, but
this has not been traced. The benches seed every state node at the common
mode with .nodeset, and every figure of those runs lies within its row and
close to the same figure at the neighbouring corners, which is what a run
on the working branch gives.

The latch bench's slowest release moved from 6.4 us to 18.3 us (row
latch_release at 20 us). It is the start with node 2 and the output low and
node 3 high, the source common mode 50 mV below VCM, at ss_cold. Its state
drifts for about 16 us and then leaves within 1 us; every other start
released within 3.3 us at every corner. A wake-up from power-down does not
meet this state, because PD pulls every node to VSS first (pd bench). The
release was not studied further.

29. Bad inputs on the drawn blocks
==================================

The bad inputs of note 14 were run again with every leaf block extracted,
with ``make badinputs`` (the badinput bench, ``signoff sim`` at tt, ss_cold
and ff_hot, run of 2026-12-23 on the circuit of ce6bc45). Each case starts from the
working state at the highest setting (ITUNE 50 uA, RANGE high) with a
1 MHz tone of 50 mV peak, holds the bad input from 0.5 to 6.5 us, and then
makes it valid again. The bench reads the output tone and the output common
mode (against its final value) over the last microsecond of the bad span,
the supply current over its last 2 us, and the recovery time from the
moment the input is valid to the output common mode within 10 mV and the
tone within 0.1 dB of their final values, as in the pd bench. The cases
and their worst figures over the three corners are listed below.

.. list-table:: Bad inputs, worst of tt, ss_cold and ff_hot
   :header-rows: 1

   * - Case
     - Output tone while bad
     - Output CM while bad
     - Supply current while bad
     - Recovery
   * - ITUNE at zero
     - 2.6 to 9.7 mV
     - -11 to +1 mV
     - 0.29 to 0.31 mA
     - 1.4 us
   * - ITUNE at 100 uA
     - 0.01 mV at ss_cold (latched), 44 to 47 mV elsewhere
     - +63 to +97 mV
     - 3.7 to 4.0 mA
     - 1.5 us
   * - IREF open
     - none
     - +263 to +304 mV
     - 0.76 to 0.85 mA
     - 1.4 us
   * - RANGE at half the supply
     - 48.6 to 49.0 mV (the high range is held)
     - 0 mV
     - 2.12 to 2.17 mA
     - none needed
   * - source common mode at VSS
     - none
     - -964 to -1078 mV
     - 0.10 to 0.11 mA
     - 3.3 us (ss_cold)
   * - source common mode at VDD
     - 13 to 20 mV
     - +356 to +460 mV
     - 2.13 to 2.18 mA
     - 1.2 us
   * - in-band overload, 1 MHz at 500 mV peak
     - 470 to 487 mV
     - -157 mV (ss_cold) to +26 mV
     - 2.04 to 2.14 mA
     - 3.7 us (ss_cold)
   * - out-of-band overload, 40 MHz at 500 mV peak
     - 44 to 47 mV at 1 MHz
     - under 0.2 mV
     - 2.12 to 2.15 mA
     - none needed

The filter recovered from every case at every corner, in at most 3.7 us.
ITUNE at twice its top still latches the ladder at ss_cold while it lasts,
and IREF open stops every bias current; both leave no trace once the input
is valid. With IREF open the bench's ideal ITUNE source drives its pin far
above VDD, since the ITUNE input has no path to ground without VBNC; a real
source stops at its own compliance. The power-up runs with bad inputs of
note 14 were not repeated as such; the rangemid and itune64 benches start
the filter from the supply ramp with RANGE at half the supply and with
ITUNE at 64 uA at every corner, and both are rows.

30. Every bench at the crossings, with every block drawn
========================================================

The crossing runs of note 14 were repeated on the extracted view of every
leaf block with ``make crossings`` (``scripts/crossings.tcl``, which writes
a configuration that includes signoff/derivedladder.toml and adds the four
crossings A to D of note 14 as corners, then runs ``signoff sim`` on every
bench with a row, mismatch samples left out; run of 2026-12-23 on the
circuit of ce6bc45). Every row was met at every crossing, the power-down,
wake-up, mid-supply RANGE and 64 uA rows included. The rows that the
specification holds at tt alone were judged at the crossings as well. The
one figure beyond a bar is again the noise stretch goal at the lowest
setting at B (188 uV rms against 180 uV rms), which gates nothing. The
figures nearest their limits are listed below.

.. list-table:: Closest figures at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - A
     - B
     - C
     - D
   * - fc_lo_min
     - at most 4.0 MHz
     - 2.44
     - 2.58
     - 2.50
     - 3.16
   * - fc_lo_max
     - at least 7.5 MHz
     - 11.20
     - 11.81
     - 11.76
     - 15.09
   * - fc_hi_min
     - at most 7.0 MHz
     - 4.88
     - 5.19
     - 5.00
     - 6.35
   * - fc_hi_max
     - at least 14 MHz
     - 21.40
     - 23.17
     - 22.44
     - 29.36
   * - ripple, worst setting
     - at most 2.0 dB
     - 1.13
     - 1.84
     - 1.11
     - 1.71
   * - attenuation, worst setting
     - at least 30 dB
     - 34.2
     - 37.0
     - 34.3
     - 37.1
   * - noise_lo_min
     - at most 250 uV rms
     - 138.3
     - 188.3
     - 133.4
     - 158.5
   * - im3_hi_max
     - at most -36 dBc
     - -53.5
     - -54.6
     - -52.2
     - -48.8
   * - integ_excess_hi_max
     - at most 1.4 deg
     - -1.58
     - 1.06
     - -1.55
     - 0.48
   * - sat_margin_hi_max
     - at least 50 mV
     - 158.5
     - 96.7
     - 77.3
     - 159.3
   * - latch_release
     - at most 20 us
     - 1.56
     - 2.90
     - 1.34
     - 1.32
   * - pd_idd
     - at most 5 uA
     - 0.071
     - 0.043
     - 0.063
     - 0.035
   * - wake
     - at most 5 us
     - 2.5
     - 2.5
     - 2.3
     - 2.2

The mismatch rows and the model bench were not run at the crossings.

31. Series element that follows the folding pole
=========================================
The fixed series resistors (0.48 ns over their capacitors) matched the
folding pole at the highest settings only. On the unit load of the cell
bench the resistance that zeroes the integrator's excess phase was read
from two runs with an ideal resistor (a bench copy of the unit rig, 0 and
200 ohm, extracted gm_cell and bias_gen). It is listed below in ohm for the
3.6 pF unit pair.

==========  ==========  ==========  ==========  ==========
Corner      lo_min      lo_max      hi_min      hi_max
==========  ==========  ==========  ==========  ==========
tt          369         179         339         124
ss_hot      341         178         329         126
ss_cold     297         138         275         94
ff_cold     376         176         339         122
ff_hot      419         225         402         161
==========  ==========  ==========  ==========  ==========

The needed resistance falls about as the square root of the tuning current
and doubles the tail current's effect in the high range, and it rises with
temperature about as mobility to the power -0.5. A triode NMOS whose gate
comes from a diode-connected replica of the same L tracks all three,
because its conductance is the replica's source transconductance scaled by
the width ratio. The element sits between each grounded MIM pair's bottom
plate and VSS, where its source is at ground whatever the node's common
mode. The replica is in ladder_rc beside the elements, and bias_gen feeds it
the current ISE.

Three trials on that bench copy, with the replica fed by an ideal current
and the elements as nfet_01v8 of L = 0.5 um, set the sizes. The figures are
the excess phase in degrees, least and largest over the four range ends and
the five corners.

=====================================================  ===========================
Trial                                                  Excess phase
=====================================================  ===========================
ITUNE/4 (twice in the high range), W = 46 um, nf = 1    -1.27 to +0.38
the same with a 2 uA floor current                      -0.28 to +0.53
2 uA floor, W = 46 um as eight fingers                  -0.36 to +0.48
=====================================================  ===========================

Without a floor the replica (W/L = 2) reaches moderate inversion at the
lowest ITUNE, where its conductance falls faster than the square root, and
the lowest settings lead by up to 1.27 deg. The floor of about 2 uA holds
it in strong inversion. The built element takes a 2.5 uA floor from IREF
and W = 45 um on the unit pair, scaled with each node's capacitance:
49.52 um for C1, 54.88 um for L2, 63.84 um for C3 and 36.08 um for L4,
whose 1 pF load sits ahead of its element. With the ISE copies drawn in
bias_gen the cell bench gave -0.43 to +0.42 deg over the four range ends
and the five corners (runs of ``signoff sim``), against -1.56 to +1.15 deg
at the highest setting alone with the resistors. These rows were met at
the first cut, so no attempt at them is recorded.

A first whole run showed one fault of the bench rather than the circuit.
The cell bench read the four range ends, and with the CMFB sense swapped
(the planted fault cmfb_sense_swapped) the lowest setting's integrator never
reached unity gain, so its post script stopped before the loop rows that
catch that fault. The range ends moved to a bench of their own (integ),
where a broken cell fails only the integrator rows.

In the whole run of the README, with the IBIAS copies of note 32, the integ
bench gives -0.45 to +0.37 deg. The worst ripple fell from 1.77 to
1.14 dB, the least attenuation rose from 34.2 to 36.5 dB, and with
mismatch the ripple at ff_hot is at most 1.35 dB on 10 seeds. The cut-off
at the lowest setting of the high range at ff_cold, the row nearest its
limit, moved from 6.41 to 6.29 MHz. The model now reads the elements at
every tuning point (section 13.3 of the datasheet) and its cut-off error is
at most 0.65 % at tt, up from 0.26 % with the resistors.

bias_gen grew to 128.7 um by 302.9 um, because its ITUNE/4 copy row took
the two ISE copies and the IBIAS row the floor copy, and ladder_rc to
298.5 um by 168.3 um, because its spine carries the eight bottom-plate
buses to the element row. Its ratio row stayed met at 0.57 %.

The integ and ac benches were also run once at the four crossings of
note 14 (A: ss, 1.98 V, -20 C, R and C high; B: ss, 1.62 V, 85 C, low;
C: ff, 1.98 V, -20 C, high; D: ff, 1.62 V, -20 C, low), with
``signoff sim`` on a configuration under build/ that adds them as corners.
The excess phase stayed within -0.52 deg (C, highest setting) and +0.47 deg
(B, highest setting), the ripple at most 1.21 dB (B), the attenuation at
least 36.5 dB (C), and the cut-off rows held with 6.23 MHz (D) against
7.0 MHz at the high range's lowest ITUNE. The other benches were not run at
the crossings with the elements.
=======
32. Release from the latched state at ss_cold
=============================================

The runs of this note were made on the filter with its poly series
resistors, before the elements of note 31 were added.

The slow start of note 28 (state b of the latch bench, with node 2 and the
output low and node 3 high, source common mode 50 mV below VCM, highest
setting, ss_cold) was traced with
copies of the latch bench that also save the bias outputs, the CMO nodes and
the inner nodes of every cell. No bias node moves during the run. VBPC,
VBNC, ITUNE1 to ITUNE5, IBIAS1 to IBIAS5 and the sensed input common mode
stay within 1 mV of their final values from 0.1 us on. The ladder itself
moves. Node 2 and the output rise from 0.25 to 0.78 V in the first 8 us while
node 3 falls from 1.56 to 1.43 V. From 10 to 16 us they creep, node 2 by
2.5 mV/us and node 3 by -8 mV/us, which is a net common-mode current of
about 20 nA into node 2 and 80 nA out of node 3. The ladder then leaves
within 1 us. Throughout the creep the tails of cell 4 sit at 0.06 to 0.08 V
in triode, because both of its inputs are low, the tails of cells 3 and 5
sit at 0.45 to 0.53 V under node 3, the CMFB of cells 3 and 5 is at the end
of its trim range (CMO at 0.65 V) and that of cell 4 is off (CMO at
1.35 V). This is the loop of note 17 just short of holding. There is no
slow node and no time constant to shorten. The run spends its time passing
the point at which state b ceases to exist, and that time grows without
bound as the circuit approaches the point.

The same start was run with each leaf block from its schematic (with
estimated wire loads) or from its extraction, and on two older circuits with
their own configurations. The results are listed below.

.. list-table:: Release of the slow start by view and circuit, ss_cold
   :header-rows: 1

   * - Circuit
     - gm_cell
     - bias_gen
     - ladder_rc
     - Release
   * - present
     - schematic
     - schematic
     - schematic
     - latched at 30 us
   * - present
     - extracted
     - schematic
     - schematic
     - latched at 30 us
   * - present
     - extracted
     - schematic
     - extracted
     - latched at 30 us
   * - present
     - extracted
     - extracted
     - schematic
     - 17.98 us
   * - present
     - extracted
     - extracted
     - extracted
     - 18.26 us
   * - 676523a, before power-down
     - extracted
     - schematic
     - hand-written
     - 7.28 us
   * - de29d01, power-down devices drawn
     - extracted
     - schematic
     - hand-written
     - latched at 30 us

The power-down change therefore moved this start from about 7 us to
latched. The drawn bias_gen then brought it back to 18.3 us, through VBPC
2.7 mV higher than on its schematic (VBNC 0.7 mV lower, VCM 0.2 mV higher),
and the drawn ladder_rc moved it by nothing measurable. Which of the
power-down devices made the difference was not traced.

Ideal sources placed in a copy of the top level, on the extracted blocks,
showed which quantities move the release. The release times are listed
below.

.. list-table:: Release of the slow start with ideal offsets, ss_cold
   :header-rows: 1

   * - Change
     - Release
   * - none
     - 18.26 us
   * - VBPC -10 / +10 / +20 / +30 mV, every cell
     - latched / 11.70 / 9.02 / 7.36 us
   * - VBPC +10 mV, cell 3 / cell 4 / cell 5 / cells 1 and 2
     - 13.48 / 21.80 / 13.48 / 18.26 us
   * - VBNC -10 / +10 mV
     - 18.28 / 18.24 us
   * - 100 nA into each side of node 2 / of the output
     - 12.82 / 12.82 us
   * - 100 nA out of each side of node 3
     - 16.62 us
   * - IBIAS +0.25 / +0.5 uA, every cell
     - 7.46 / 5.46 us
   * - IBIAS +0.5 uA, cells 3 and 5 / cell 4
     - 5.90 / 12.20 us

IBIAS is the strongest lever. It sets the DDA tails, and with them the trim
range, and it also sets the sink floor, so the trim and the floor scale
together and the output common mode of the working state does not move.
This is why the doubled DDA load of note 17 offset the outputs and a larger
IBIAS does not. VBPC would need more than 30 mV for the same figure and
would take that room from the folding shares at every corner.

The five IBIAS copies of bias_gen (MPIB1 to MPIB5 and their cascodes
MPIBC1 to MPIBC5) were made 1.1 times as wide as the reference, 26.4/4 and
17.6/1 um, in the schematic and the layout script, so each cell receives
5.5 uA. The VBNC feed MPNB keeps the reference size. The block grows to
103.1 um by 297.5 um. This single attempt was enough, and its figures are
listed below (latch bench, ``signoff sim`` at the five corners on the
extracted blocks).

.. list-table:: Slowest release with the IBIAS copies at 5.5 uA
   :header-rows: 1

   * - Corner
     - Slowest start
     - Release
   * - tt
     - node 2 low, 50 mV below VCM
     - 1.08 us
   * - ss_hot
     - node 2 low, 50 mV below VCM
     - 2.66 us
   * - ss_cold
     - node 2 low, 50 mV below VCM
     - 5.44 us
   * - ff_cold
     - node 2 low, 50 mV below VCM
     - 0.96 us
   * - ff_hot
     - node 2 low, 50 mV below VCM
     - 0.98 us

At ss_cold every other start released within 1.9 us, and the settled output
common mode of every start moved by less than 0.3 mV. With the change,
start-up settled in 2.71 us at ss_cold and 2.00 us at ff_hot, and the pd
bench read 0.057 and 1.25 uA in power-down and a wake-up of 2.6 and 2.2 us
at the same corners. bias_gen's own sign-off passed with the ITUNE copy
error at 3.12 %, as before. The other rows that IBIAS can reach were run at
their worst corner of the run of note 28 and are compared with it below.
The cell's own bench keeps IBIAS at 5 uA.

.. list-table:: Rows near IBIAS with the copies at 5.5 uA
   :header-rows: 1

   * - Row
     - Corner
     - Run of note 28
     - 5.5 uA
   * - noise at the lowest setting
     - ff_hot
     - 194 uV rms
     - 196.2 uV rms
   * - cell DC gain, lowest / highest setting
     - ff_hot
     - 44.7 / 44.3 dB
     - 44.1 / 44.2 dB
   * - CM loop phase margin, lowest setting
     - ff_hot
     - 84.3 deg
     - 84.3 deg
   * - passband ripple, worst setting
     - ff_hot
     - 1.77 dB
     - 1.68 dB
   * - supply current, highest setting
     - tt
     - 2.14 mA
     - 2.17 mA

The rest of the sign-off was not run again on this change.

33. Operating points without the transient fallback
===================================================

The fallback runs of note 28 were traced at ss_cold (ac bench, 50 uA, low
range) with the fallback turned off, ngspice's debug output and a sweep of
the shunt conductance. ngspice's first Newton attempt seldom converges on
the whole filter (it throws mirror nodes of bias_gen and gm_ctrl tens of
volts), so every operating point comes from gmin stepping. Stepping drops
the .nodeset seeds and starts with 1 mS from every node to ground. The bias
generator and the cells come alive only below about 1e-6 S a node, and by
then the ladder sits in the latched common-mode state of note 11 (I2 and
the output near 0.3 V, V3 near 1.55 V). Between about 2.4e-7 and 3e-7 S
that state and the working state both exist. Stepping follows the latched
one to its fold at 2.385e-7 S and stops, and true gmin and source stepping
fail as well (source stepping at 87 % of the supply). The Schmitt triggers,
the PD inverters and the pull devices stay at their logic levels along the
whole path, and .nodeset on them changed nothing.

The ac, noise, accm and im3 benches now include ``benches/cm_guide.inc``.
On each state pair a behavioural source draws equal currents from both
nodes while the pair's common mode is more than 0.1 V from the source
common mode, with a square law, and nothing within 0.1 V. Working states
lie within 21 mV of it, so at the operating point the guide carries no
current and adds no conductance or noise, and it is open in a transient.
Each bench checks the guide after every operating point and, where it
conducts (no working state near the source common mode, as at accm's
highest setting with the source 100 mV low at ss_cold and ss_hot, note 17),
runs the point again without it. Every operating point of ac, noise and
accm at the five corners, ac on 20 seeds at tt and im3 at ss_cold and
ss_hot then converged by gmin stepping, on the circuit before the series
elements. Runs that had used the fallback moved by up to 0.07 % in cut-off,
to the values of an exact Newton solve from nodesets on every node with the
guide off (0.12 dB at most in the response). The supply, func, branch,
tuning and badinput benches do not include the guide and were not traced;
the latch, pd, startup, rangemid and itune64 benches start from a supply
ramp or from chosen states.

In the whole run of the README, on the circuit with the series elements, no
operating point of any bench used the transient fallback. Ten needed true
gmin stepping after dynamic gmin stepping failed: six mismatch seeds of the
branch bench, which has no guide, three seeds of the ac bench and the
accm bench's operating point of the series element at ss_hot (highest
setting, source common mode 75 mV low), each with the guide quiet. The
accm points with the source common mode 100 mV low at the highest setting
of ss_hot and ss_cold again have no working state and run without the
guide, as in note 17.

34. Master copies in bias_gen
=============================

The master's two ITUNE/4 copies and its three 5.5 uA copies (two cells and
the comparator) sit in the filter's copy rows, the ITUNE/4 pair on either
side of the diode MPT0 and the 5.5 uA pair on either side of MPIB0, so that
their mean carries no linear gradient against the diode. The first cut
switched each copy off with a PMOS after its cascode. Held at 0.45 V, as the
copy bench holds every output, the switch had only its source voltage as
overdrive, and the copies departed from the filter's by up to 5.8 % at
ff_hot once its length was raised to 0.5 um to cut its leakage. An NMOS in
the same place, with OSC_EN on its gate, held the copies at 0.45 V but cut
them off at 0.8 V and 1.62 V (82 % at ss_cold). Nothing sits in the output
path now: the copies' cascode gates (VBPTM, VBPCM) take VBPT and VBPC
through transmission gates while OSC_EN is high and VDD while it is low.
The copy bench reads the master's copies within 0.0003 % of the filter's
mean at every corner (the extraction holds no mismatch, so this is the
drawn rows' systematic part). With OSC_EN low the five copies carry at most
28 nA (ss_hot), except 1.33 uA at ff_hot, where the lvt cascodes with their
gates at VDD leak.

The cascode devices of the 5.5 uA row (17.6 um wide) then sat more than
15 um from a tap (LU.3), because the row grew by three copies, and the
switch row's tracks had pushed its devices away from the ring. The layout
script now draws a tap strip beside every transistor taller than 17 um,
and the switches and the OSC_EN inverter have rows of their own.

35. Master oscillator
=====================

tune_osc is the tuning loop's master: two gm_cell instances (XG6, XG7)
connected as lossless integrators, with their b inputs at VCMI, in a loop
whose frequency is Gm / (2 pi q C0) with q = 1. Each integrator drives an
osc_node, which holds the ladder's unit MIM pair (eight ladder_rc units and
a 282 fF remainder, 3.600 pF a side) with the series element of note 31
(W = 45 um as eight fingers, gate on VSE), so a master node carries the
load of a ladder node. Both nodes also carry an osc_gm:

- a fixed loss of 0.05 Gm, a diode-wired pair on an ITUNE/20 tail, larger
  than the worst integrator lag;
- two ITUNE/16 tail units, steered by a 4:1 pair in weak inversion from VC
  against VSET, with a share f to a cross-coupled negative pair and 1 - f
  to a diode-wired variable loss. f is 0.8 at VC = VSET.

Every tail is a copy of the node's own ITUNE copy, with unit B switched in
by RANGE as gm_ctrl switches it, so the net conductance of a node is a fixed
share of Gm at every code and only f is trimmed. The amplitude loop has a
preamplifier of gain 2 on each node, squarer bridges that add the squares
of the two nodes (which are in quadrature, so the sum holds no ripple at
2 f_osc) and compare them with taps of a reference divider built on
k1 Vbe1 - k2 Vbe2, and an OTA integrator (1.24 pF, zero resistor MRI) whose
output is VC. Two more bridges compare the same sum with taps 1.4 mV above
and below the target, and AMP_OK is EN and above the bottom tap and not
above the top one.

A start runs as a sequence. While EN is low VC is preset to VSET and a
1 pF delay capacitor is precharged; RUN rises about 0.8 us after EN and
kicks the two nodes apart by about 20 mV through 31 fF capacitors
(CK1, CK2, with CK3, CK4 the matching load on node B). A loop that winds up
(f below 0.25 while the amplitude is below the window, held for 0.4 to
0.6 us) presets VC again and repeats the kick. With EN low the cells, the
steering and the comparators are off.

The master's ports are listed below.

==========  =========  ====================================================
Port        Direction  Use
==========  =========  ====================================================
ITUNE6      input      ITUNE/4 copy of bias_gen for XG6 and its node's tails
ITUNE7      input      ITUNE/4 copy of bias_gen for XG7 and its node's tails
IBIAS6      input      5.5 uA copy for XG6 and the amplitude loop
IBIAS7      input      5.5 uA copy for XG7 and the reference
VBPC, VBNC  input      cascode gates of the cells, from bias_gen
RANGE       input      RSEL of bias_gen, high for the high range
VCMI        input      common-mode reference of the cells' b inputs
VSE         input      gate of the series elements, from the ladder replica
EN          input      OSC_EN; low draws no current
OSCP, OSCN  output     node A, to the comparator
AMP_OK      output     amplitude within 20 to 25 mV peak differential
VDD, VSS    supply
==========  =========  ====================================================

Testbenches
-----------

The three benches take ITUNE6, ITUNE7, IBIAS6 and IBIAS7 from bias_gen with
OSC_EN tied to the bench's EN, as the tuned filter wires them, and feed the
master from its own source, so that the supply current printed is the
master's alone (bias_gen's copies are excluded). The osc bench reads the
amplitude (mean half-cycle peak) and f_osc over 5 to 7 us at the tt currents
of the four range ends (9.8 and 23.7 uA in the low range, 8.3 and 21.5 uA in
the high range), with EN rising at 0.2 us. Gm / (2 pi C) comes from a
small-signal run of the same master with VC held at its mean over that span
and a 1 nA ac current into OSCP. Node B obeys (s C + g) vB = -Gm vA, so Gm /
C = omega / Im(-vA / vB) whatever the node's net loss, and the sweep from 2
to 22 MHz is read at the transient's f_osc. The oscstart bench starts the
master from EN at ITUNE 4 uA (low range) and 47 uA (high range), and from a
converged operating point with EN high in which a 10 ns charge pulse forces
the two outputs 0.3 V apart. A start that has not settled inside the window
by the end of its run (11 us after the event) reads as 11 us. The oscstep
bench steps ITUNE from 24 to 12 uA at 6 us and to 18 uA at 26 us. Its rows
follow the tuning logic's count: a window of 256 cycles of the 16.368 MHz
reference (15.64 us), which starts 16 cycles after a code step if AMP_OK is
high then, else when AMP_OK is back, and after 64 cycles at the latest. The
reference for the count's f_osc is Gm / (2 pi C) at the new current from a
small-signal run in the same deck.

Results
-------

The figures below come from ``signoff sim`` of the three benches at the
five corners on the first-cut schematic, with the extracted gm_cell and
bias_gen. Amplitudes are in mV peak differential, f_osc errors in % of
Gm / (2 pi C), times in us and currents in uA or nA. Rows missed are
marked.

.. list-table:: Master figures at the five corners
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - amplitude lo_min
     - 21.89
     - 22.77
     - 20.79
     - 21.91
     - 21.07
   * - amplitude lo_max
     - 21.99
     - 24.04
     - 20.87
     - 22.04
     - 21.51
   * - amplitude hi_min
     - 22.01
     - 22.80
     - 20.04
     - 22.02
     - 21.63
   * - amplitude hi_max
     - 22.27
     - 23.28
     - 17.23, missed
     - 22.36
     - 21.97
   * - f_osc error lo_min
     - 0.19
     - 0.18
     - 0.62
     - 0.25
     - 0.13
   * - f_osc error lo_max
     - 0.11
     - 0.11
     - 0.42
     - 0.15
     - 0.07
   * - f_osc error hi_min
     - 0.18
     - 0.14
     - 0.21
     - 0.24
     - 0.14
   * - f_osc error hi_max
     - 0.09
     - 0.07
     - 2.38, missed
     - 0.14
     - 0.07
   * - AMP_OK low, 5 to 7 us
     - 0
     - 1.38, missed
     - 1.47, missed
     - 0
     - 0.66, missed
   * - supply current (uA)
     - 475
     - 472
     - 464
     - 481
     - 483
   * - start, EN, 4 uA
     - 3.52
     - 11, missed
     - 9.72
     - 1.75
     - 6.99
   * - start, EN, 47 uA
     - 2.28
     - 7.46
     - 11, missed
     - 2.53
     - 3.55
   * - start, apart, 4 uA
     - 6.91
     - 11, missed
     - 6.68
     - 5.20
     - 8.18
   * - start, apart, 47 uA
     - 4.53
     - 9.81
     - 10.95, missed
     - 4.25
     - 3.61
   * - lowest AMP_OK at end (%)
     - 99.98
     - 0, missed
     - 0, missed
     - 99.99
     - 0, missed
   * - EN low supply (nA)
     - 4.3
     - 17.1
     - 2.4
     - 3.1
     - 584, missed
   * - step down, amplitude
     - 21.9 to 22.6
     - 21.8 to 23.7
     - 13.9 to 25.3, missed
     - 21.9 to 22.2
     - 21.5 to 22.2
   * - step down, f_osc error
     - 0.04
     - 0.03
     - 0.26
     - 0.01
     - 0.26
   * - step down, AMP_OK back
     - 0
     - 1.49
     - 19.5
     - 0
     - 0
   * - step up, amplitude
     - 21.6 to 22.0
     - 21.3 to 21.9
     - 4.0 to 44.1, missed
     - 21.9 to 22.0
     - 21.2 to 21.6
   * - step up, f_osc error
     - 0.16
     - 0.13
     - 1.18, missed
     - 0.22
     - 0.17
   * - step up, AMP_OK back
     - 0
     - 0
     - 19.6
     - 0
     - 0

The start rows read 11 us where no entry came within the run. The step's
AMP_OK time is 0 where AMP_OK did not fall; at ss_cold it never came back
inside the window, so the count started after 64 reference cycles. Over
the 15.64 us straight after the down step, f_osc is 0.86 to 1.80 % off
(the copy row's lag above). With EN low at ff_hot the master's own devices
leak 584 nA, and bias_gen's master copies add the 1.33 uA of note 34 on
bias_gen's supply; the row is kept at 100 nA.

At tt the master meets every row. AMP_OK is low at the end of a start at
ff_hot in the forced-apart start at 4 uA, where the amplitude settles at
21.4 mV, close to AMP_OK's bottom tap at that corner.

The planted fault osc_balance_cap_unit draws CK3 and CK4 as whole MIM
units. On a patched copy the osc bench at tt gave f_osc errors of 4.73 to
4.83 %, with the amplitudes unchanged (22.4 to 22.8 mV), so its row
osc_freq_hi_min fails. Each bench took 180 to 420 CPU seconds a corner;
the oscstart bench at ff_cold (368 s) and the oscstep bench at ss_cold,
ss_hot, ff_cold and ff_hot (306 to 417 s) are over five minutes. The
oscstep bench at ss_cold is the longest, because its envelope oscillates.
``signoff run`` was not run as a whole, and the faults check was not run
through signoff.

Failures met
------------

The first osc bench stopped after its first transient, because ngspice 45
has no sum() in its control language. The mean of VC for the small-signal
run is now a ``meas tran ... avg``, and a failed measure leaves no vector,
so the read that follows stops the run with an error.

The first cut fed the master from ideal currents that followed ITUNE at
once. With bias_gen's copies, a step of ITUNE from 24 to 12 uA moves f_osc
to within 0.5 % of its new value only about 2.5 us later, against 0.5 us
with ideal copies, and the mean over the 15.64 us straight after the step
is 1.4 % high at tt. The lag is in bias_gen's ITUNE copy row, whose gates
settle through the long mirror devices at the new current, and it is shared
with the filter's copies. The tuning logic waits at least 16 reference
cycles after a code step, and over the count window that it then opens the
error is 0.04 % at tt. The figure from the step itself is still printed
(osc_step_down_ferr_from_step_pct) and has no row. A shorter AMP_SETTLE in
tune_ctrl would need a faster copy row in bias_gen.

The start script first failed the whole bench when one start did not
settle, so the other starts and the off current went unread. A start that
ends outside the window now reads as the whole run after its event
(11 us), which fails its row, with a note in the log.

At ss_hot and ss_cold the amplitude loop does not hold the window at every
setting. Two causes were found.

- At ss_hot with ITUNE at 4 uA the master needs a steering share f below
  0.25 to hold 20 to 25 mV, which the wind-up detector reads as a loop
  wound up. It then presets VC to VSET (f = 0.8) and repeats the kick, and
  the amplitude cycles between about 20 and 60 mV with a period of 2 to
  3 us. AMP_OK rises only briefly.
- MRI, the zero resistor of the loop integrator, is a pfet with its gate at
  VSS and its source on the OTA input PT. It reads 0.9 MOhm at tt and
  1.1 MOhm at ss_hot (PT at 0.74 V), but 7.8 MOhm at ss_cold, where PT sits
  at 0.63 V and the threshold is higher. The loop's proportional gain is
  then about eight times its tt value, and at ss_cold in the high range
  the envelope oscillates with a period of about 0.6 us, between 8 and
  27 mV at the range's highest setting.

The attempts below were each run with ``signoff sim`` on the benches and
corners named, at the figures given.

.. list-table:: Attempts on the amplitude loop
   :header-rows: 1

   * - Change
     - Runs
     - Result
   * - wind-up detector at f below 0.05 (MZH 1.3 units instead of 0.9)
     - oscstart at ss_hot and ss_cold, osc at ss_cold
     - the 4 uA start from EN at ss_hot settles at 7.6 us, but the
       forced-apart starts at 4 uA no longer settle within 11 us at either
       corner, because Z stays at 0.63 V with 0.1 unit of margin once VC
       is at its rail. ss_cold in the high range unchanged (16.8 mV).
   * - MRI replaced by 0.5 MOhm of res_high_po (W = 0.69 um, L = 1070 um),
       with either detector threshold
     - osc and oscstart at ss_hot and ss_cold
     - ss_cold meets its osc rows (22.0 to 22.7 mV, f_osc within 0.69 %)
       and starts from EN in 6.5 and 5.7 us, but the 4 uA forced-apart
       start dies out. At ss_hot the loop settles more slowly: 23.1 to
       28.0 mV over 5 to 7 us and no 4 uA start within 11 us.
   * - 1 MOhm of res_high_po, W = 0.69 um, L = 2140 um
     - osc at ss_hot and ss_cold
     - the envelope oscillates at both corners: 11.2 to 15.1 mV at
       ss_cold with f_osc 4.9 to 15.8 % off, 13.4 to 37.9 mV at ss_hot.
       The resistor's 1500 um2 of poly over substrate put a pole into the
       zero network.
   * - 1 MOhm of res_high_po, W = 0.35 um, L = 1094 um
     - osc at ss_hot and ss_cold
     - 16.8 to 19.2 mV at ss_cold with f_osc up to 5.0 % off; 13.5 mV at
       the lowest setting of ss_hot.

   * - MRI as two nfet_01v8 of W = 0.42 um, L = 11 um in series, gates at
       VDD (the model takes no L of 20 um or more)
     - osc, oscstart and oscstep at ss_hot and ss_cold
     - osc and oscstep rows met at both corners (21.5 to 22.6 mV, f_osc
       within 0.68 %, AMP_OK low 0 us); the forced-apart 4 uA start
       missed at both. After a wind-up reset VC sat at VSET, but CX, the
       node between CI and MRI, stayed about 0.35 V off PT, because MRI is
       nearly off with its source near 1 V; at RUN CI's charge kicked VC
       down, the detector reset again, and the amplitude cycled between
       25 and 43 mV.
   * - the same, and MPX / MPXP holding CX at PT during a reset
     - osc, oscstart and oscstep at the five corners
     - AMP_OK low over 5 to 7 us at tt (1.13 us), ff_cold (1.67 us),
       ff_hot (1.69 us) and ss_cold (0.58 us); the 47 uA starts from EN
       did not settle at tt and ff_cold. In the high range at 47 uA the
       envelope oscillated at about 31 mV with a period near 1 us, with
       or without MPX (one debug run at tt each): the two series devices'
       9 um2 of gate capacitance to VDD put a pole into the zero network
       where the loop's crossover, which grows with ITUNE, is highest.
   * - one MRI device of L = 11 um (about half the resistance and a
       quarter of the gate capacitance), and MB3 / MB4 eight times wider,
       so that VSET holds when a reset connects VC and CI to it
     - osc, oscstart and oscstep at the five corners
     - every osc and oscstep row met at every corner; starts from EN in
       1.5 to 3.8 us; forced-apart starts at 47 uA in 1.3 to 7.4 us. The
       forced-apart start at 4 uA missed at ss_cold and ff_cold, and
       AMP_OK was low at the end of a start at ss_hot, ss_cold and
       ff_cold. At ss_cold VC crept towards VSET for about 5 us during a
       reset: with VDD at 1.62 V the standard reset pairs, W = 0.42 um,
       are both nearly off near 0.8 V.
   * - the six reset switches (MPS, MPSP, MPQ, MPQP, MPX, MPXP) as lvt
       pairs of W = 1 um (pfet L = 0.35 um)
     - osc, oscstart and oscstep at the five corners
     - every osc and oscstep row met at every corner; the forced-apart
       4 uA start settles at ss_cold in 8.41 us, but not at ff_cold, and
       AMP_OK is low at the end of a start at ss_hot and ff_cold.
   * - a wind-up filter: the detector's condition (Z high and the
       amplitude below the window) is WRAW, and a reset comes only once
       WRAW has held low while a 0.5 uA sink (MWI, W = 0.42 um, as MDI)
       discharges a 1 pF gate capacitor (MWC) to an inverter's threshold;
       WRAW's end recharges it at once
     - oscstart at ff_cold on a hand copy of the bench's deck with VC, Z,
       WINDB and RUN saved, then osc, oscstart and oscstep at the five
       corners
     - the copy showed the cause at ff_cold: after the 0.3 V start the
       envelope falls through the window with f still near 0, the
       detector fired within 0.1 us, the restart from VSET overshot to
       60 mV and the loop wound up again. With the filter no reset comes
       at ff_cold and the start settles at 9.40 us. Every osc and oscstep
       row met; the forced-apart 4 uA start at ss_cold, where the loop
       winds VC to 0.11 V and needs the reset, now settles at 10.64 us,
       because the filter delays that reset by about 1.2 us, and AMP_OK is
       low at the end there.
   * - the filter's sink twice as wide (MWI, W = 0.84 um, about 1 uA), so
       that a reset comes 0.4 to 0.6 us after its condition
     - oscstart at ss_cold and ff_cold on the hand copies, then osc,
       oscstart and oscstep at the five corners
     - every osc, oscstep and start row met at every corner (table
       below). The conditions at ff_cold that the filter must ride
       through last 0.25 to 0.6 us and leave the capacitor above 1.2 V.

The present schematic is the last row. Its figures, from ``signoff sim`` of
the three benches at the five corners, are below; amplitudes in mV peak
differential, f_osc errors in % of Gm / (2 pi C), times in us.

.. list-table:: Master figures at the five corners, present schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - amplitude, four range ends
     - 22.0 to 22.3
     - 21.9 to 22.3
     - 21.8 to 22.3
     - 22.0 to 22.4
     - 21.7 to 22.2
   * - f_osc error, worst range end
     - 0.19
     - 0.17
     - 0.67
     - 0.25
     - 0.14
   * - AMP_OK low, 5 to 7 us
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply current (uA)
     - 480
     - 476
     - 469
     - 486
     - 488
   * - start, EN, 4 / 47 uA
     - 1.80 / 1.94
     - 1.81 / 2.51
     - 1.68 / 2.90
     - 1.76 / 2.75
     - 1.45 / 2.09
   * - start, apart, 4 / 47 uA
     - 7.70 / 1.52
     - 5.97 / 1.72
     - 9.62 / 5.94
     - 9.41 / 2.25
     - 4.44 / 1.31
   * - lowest AMP_OK at end (%)
     - 99.88
     - 99.98
     - 99.84
     - 99.94
     - 99.97
   * - EN low supply (nA)
     - 5.0
     - 18.9
     - 2.4
     - 3.6
     - 636, missed
   * - step down, amplitude
     - 22.0 to 22.5
     - 21.9 to 23.2
     - 21.7 to 23.1
     - 22.0 to 22.1
     - 21.7 to 22.1
   * - step down, f_osc error
     - 0.03
     - 0.10
     - 0.08
     - 0.02
     - 0.25
   * - step up, amplitude
     - 21.8 to 22.1
     - 21.3 to 22.0
     - 21.4 to 22.1
     - 22.0 to 22.1
     - 21.5 to 21.8
   * - step up, f_osc error
     - 0.16
     - 0.13
     - 0.15
     - 0.21
     - 0.17

AMP_OK did not fall after either step at any corner. Every start row is
met, with the least margin in the forced-apart 4 uA start at ss_cold
(9.62 us) and ff_cold (9.41 us) against 10 us. At ss_cold the loop winds
VC to 0.11 V, 0.74 V below VSET, and the reset and its kick bring it back;
at ff_cold the loop recovers without a reset. Both are the 4 uA end, where
the envelope moves about eleven times slower than at 47 uA; a loop gain
that does not follow ITUNE would give these starts more room and has not
been tried. What is left open:

- With EN low at ff_hot the master leaks 636 nA (584 nA before the
  wind-up filter, whose three inverters add their leakage). An operating
  point with EN low puts 4 x 85 nA in the output clamps of the two
  gm_cells, fed by their own output devices' leakage, and about 28 nA in
  each inverter of the start sequence; the rest is spread. The gm_cells
  are the filter's drawn cell, and the architecture's hold budget (1 uA of
  analog current at tt) is met at tt with 5.0 nA. A switch in the
  master's supply would remove the leakage and has not been tried.


36. Tuning loop on transistors
==============================

The loop bench runs, at each corner, the tuner on transistors with the
logic in d_cosim for the last decisions of a search, then the tuned filter
at the final code. It first reads the DAC's law (operating points at codes
0, 1024 and 2047) and the master's small-signal resonance at five currents
in each range, and presets the code whose current puts the master on the
target's count. The logic, compiled by Icarus with the bench's window of
256 reference cycles in both phases and a first step of one code, starts
from a supply ramp with reset held until 1.5 us, and the transient stops
when LOCKED or FAULT rises. One ac deck then runs the tuned filter in hold
at every final code, and a last deck the master's resonance at each final
current. No operating point of the loop bench may come from ngspice's
transient fallback; the transient itself starts from the ramp (uic).

The first output vector carried CODE beside the DAC lines and the flags,
37 bits in all. Through Icarus, ngspice then crawled at 1 ps steps while
an output bit was high. Through Verilator the run went on, but three of the
upper thermometer lines read 0 throughout, so code 273 drove 18.2 uA
instead of 9.7 uA and the search walked away from its target (a count of
88.7 against 57). The vector is now 26 bits, the bench reads the code from
the DAC lines themselves, and Icarus runs the logic as planned: a 3 us
check showed T1, T0, B4 and B0 high at code 273.

The DAC's output current, read through a 0 V source, seemed to depend on
its history: 9.42 uA at code 279 after code 280 (9.88 uA by operating
point), 28.4 uA at code 1024 against 25.55 uA. The node voltages inside the
DAC were those of the operating point. The branch current of the source
rang by about 3 uA from point to point under the trapezoidal rule after each
code step, while its mean stayed right (25.55 uA at code 1024); with gear
integration the same deck read 25.555 uA at every time point. The bench
reads the DAC's current across a 1 kohm resistor instead.

The first transient took 16 to 20 s of CPU for each microsecond at tt. A
deck spends about 30 s expanding the kit's models before its first point.
Of the rest, the pulse source of the reference clock set four breakpoints a
cycle and doubled the time points, XSPICE's devices cut trtol to 1, and each
point took about 3.6 Newton iterations at 4 ms of device loading each. A
sine source into the two kit inverters gives the same clock edges with no
breakpoints; `set xtrtol=7` restores the default truncation tolerance; the
maximum step is a fortieth of the master's period, at most 4 ns; and
`.option bypass=1` skips devices whose voltages have not moved. Together
these bring a 3 us check from 49 s to 11 s of transient time. The master's
law needs an operating point for each current with the oscillator on: with
the DAC in the same deck but switched off, its floating nodes sent every
point to source stepping or to the transient fallback, so the law deck
holds no DAC and starts each point from a reset.

At tt in the low range's top target, the first locked run read a master
amplitude of 31.2 mV over its count window. The count had started at the
first CLK edge with AMP_OK high, which came while the amplitude was still
rising through the window after the code step, before the loop had caught
it. The logic now starts a count early only when AMP_OK has been high for
the last AMP_SETTLE cycles (16 cycles, 0.98 us); the same target then
locked with 22.0 to 22.3 mV. The logic benches were run again on the
change (logic_cases, logic_reset and both sweeps, with no failure).

The master's frequency was first judged against the peak of its impedance
with the comparator left off. On the bench, the comparator's input loads
node A, and the two integrators no longer see the same capacitance: at tt
and 9.84 uA, an injection at node A reads Gm7 / (2 pi C_B) = 3.630 MHz and
one at node B reads Gm6 / (2 pi C_A) = 3.665 MHz. The transient's f_osc
(3.621 to 3.628 MHz) is 0.6 % below their geometric mean, which the row
now takes as Gm / (2 pi C), with the comparator in place. `.option
bypass=1` left f_osc unchanged, and a maximum step of 2 ns instead of 4 ns
moved it by 0.12 %.

The small-signal runs of the master first solved its operating point with
the amplitude loop free; with no oscillation the loop winds VC to a rail,
and some points fell back to ngspice's transient operating point. A
conductance now holds VC at VSET in those runs only (Ghold), so each point
converges directly, and the steering share f is the one near lock.

Icarus, run through d_cosim, prints "time reversal" when ngspice rejects a
step and goes back in time after the logic has moved on. Such a line late
in a run could mean the logic saw an event twice, so the bench reads the
time of each reversal and fails the run if one lies more than 0.1 us
before its end; the reversals seen lay within the last few steps, at the
stop on LOCKED.

At tt each corner's loop bench took 18 to 24 CPU minutes on its own: the
master's law 94 s, each target's transient 2 to 4 minutes (the high
range's top target longest) and the filter's ac deck about 2 minutes. This
is over the 10 CPU minutes a corner that the plan sets; the time is in the
transistor-level transients of bias_gen, the master, the comparator and
the DAC with the logic in d_cosim, and in the filter's ac deck.

With the master of note 35's last attempt, the loop bench at ss_cold and
ff_hot ended three of its high-range targets without LOCKED at the end of
the 52 us transient, although the MCLK edges of the analog waveform gave
the target's count at the preset code (201.9 against 201 at ff_hot, top
target). A copy of the wrapper that printed the logic's counts read 191 and
195. Icarus had seen 28 CLK edges doubled within 23 us, 0.3 to 2 ns apart:
when ngspice cuts back a step in which an input crossed its threshold,
d_cosim hands Icarus the crossing, the old level and the crossing again,
and Icarus cannot go back. Each doubled CLK edge shortens the count window
by one reference cycle. Setting xtrtol back to 1 did not remove them
(24 doubled edges in 12 us) and slowed the run about threefold. The
printed "time reversal" lines are the cases over Icarus' 1 ns tick. The
wrapper (loop_wrap.sv) now takes an input level only once it has held
10 ns after the last level it took; the clocks' half periods are at least
25 ns. On the same deck the logic then saw no CLK edge closer than 50 ns.
Time reversals are counted and printed for each target, those more than
0.1 us before the stop apart, and no longer fail the run.

The four targets' transients now run as four ngspice processes side by
side, so a corner's wall time is the longest target's rather than the sum.
A target that does not lock is a result, not a failed run: its
loop_locked figure is 0 and its rows are left without a figure, so they
fail.

With the wrapper's fix, the loop bench locked all four targets at every
corner (``signoff sim`` of the loop bench at the five corners, with the
k table still at the prototype's 1.0882, so the targets sat about 2 %
below the range ends and the locked error against that table carries the
difference). The figures below are given as lo_min / lo_max / hi_min /
hi_max; k is fc / f_osc at the final code, the master's error is f_osc
against the target's frequency, and f_osc's error is against
Gm / (2 pi C) from the short small-signal run.

.. list-table:: Loop bench at the five corners, k table at 1.0882
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - k
     - 1.1066 / 1.1113 / 1.1152 / 1.1200
     - 1.1051 / 1.1063 / 1.1126 / 1.1117
     - 1.1091 / 1.1112 / 1.1166 / 1.1165
     - 1.1066 / 1.1133 / 1.1159 / 1.1254
     - 1.1053 / 1.1114 / 1.1126 / 1.1225
   * - master error (%)
     - 0.20 / 0.22 / 0.34 / 0.42
     - 0.25 / 0.25 / 0.35 / 0.14
     - 0.06 / 0.04 / 0.11 / 0.26
     - 0.31 / 0.15 / 0.14 / 0.39
     - 0.05 / 0.37 / 0.20 / 0.41
   * - f_osc against Gm / (2 pi C) (%)
     - 0.39 / 0.32 / 0.45 / 0.33
     - 0.26 / 0.23 / 0.35 / 0.20
     - 0.46 / 0.37 / 0.57 / 0.36
     - 0.50 / 0.44 / 0.60 / 0.48
     - 0.46 / 0.30 / 0.43 / 0.33
   * - amplitude (mV)
     - 22.0 / 22.1 / 22.2 / 22.6
     - 22.0 / 22.2 / 22.2 / 22.6
     - 22.7 / 22.2 / 22.3 / 22.6
     - 22.0 / 22.1 / 22.1 / 22.4
     - 22.2 / 21.8 / 21.9 / 22.4
   * - final code
     - 281 / 975 / 215 / 876
     - 457 / 1547 / 367 / 1377
     - 319 / 1080 / 249 / 972
     - 161 / 624 / 116 / 557
     - 257 / 894 / 196 / 800
   * - preset code
     - 281 / 976 / 215 / 876
     - 457 / 1547 / 367 / 1377
     - 319 / 1080 / 249 / 973
     - 160 / 624 / 116 / 556
     - 257 / 895 / 195 / 800
   * - LOCKED at (us)
     - 26.9 / 42.3 / 25.4 / 23.5
     - 29.1 / 29.3 / 26.8 / 27.8
     - 29.9 / 28.2 / 26.3 / 43.9
     - 41.5 / 23.8 / 24.0 / 39.8
     - 24.2 / 40.9 / 40.8 / 22.9
   * - time reversals
     - 0 / 2 / 0 / 0
     - 0 / 0 / 0 / 0
     - 0 / 0 / 0 / 0
     - 0 / 1 / 1 / 0
     - 0 / 0 / 0 / 0

k spans 1.1051 to 1.1254 over the range ends and corners; the table is
now the tt column (``make loop-k``), so that the locked error at tt is the
master's error alone and at the other corners the change of k from tt
(at most 0.74 %, hi_max at ss_hot) with the master's error (at most
0.42 %). The search ended within one code of its preset everywhere, and
the logic's laws in tb/laws were written again from the same runs at tt
and ss_hot (``scripts/tune_laws.tcl``). With the five corners at once on
8 cores (20 transients), a corner took 16 to 20 minutes of wall time; by
the file times at tt, the master's law took 2 minutes, the four
transients 9 to 12.5 minutes side by side at about half a core each, and
the filter's ac deck 1.6 minutes. That is about 20 CPU minutes a corner,
twice the plan's 10 CPU minutes.

In ``.ci/run`` on a clean clone of 5615bd5 the filter's sign-off took
2771 s for its rows and 855 s for its planted faults, and the whole of CI
3775 s, against the plan's 30 minutes; on ce5ced4, earlier the same day,
CI took 2137 s. By the run folders' file times, signoff runs eight bench
runs at a time, not in the order of its bench list: with the loop bench
listed first it still started after the filter's benches, whose rows come
first in the configuration, at 953 s, and each of its five corners took 17 to
22 minutes of wall time while its four transients and the other runs
shared the cores (about 23 processes on 8). The planted faults run one
after another, each at every corner of its row. A separate
``signoff run`` of the filter's configuration on ce5ced4 measured
18 577 CPU seconds for rows and faults together, so on 8 cores it cannot
finish in under about 39 minutes; the loop bench is about a third of it.
