=====================================
derivedladder design notes
=====================================

Each note below is a design failure met while the first transistor-level
filter was built, with its cause and its fix. Figures are from
``signoff sim signoff/derivedladder.toml BENCH --corner C --samples 0`` on
the schematic view with estimated wire loads, unless a note says otherwise.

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
