=====================================
derivedladder design review
=====================================

The plan was reviewed six times by reading and hand calculation: before
design work began (section 1), in a second reading of the same plan
(section 2), after the input pairs were changed to share each tail between
two gates that are in phase in the passband (section 3), when the plan
gained power-down, every block drawn and the on-chip tuning loop
(section 4), on the drawn filter before the loop (section 5), and in a
second reading of the loop, the series element and the assembly
(section 6). Each table
keeps the failing case, the fix taken and the run that covers it. The status
column says whether that run has been made and what it gave.

Unless a status says otherwise, the figures of sections 5 and 6 are from
one whole run of ``signoff run signoff/derivedladder.toml`` (a run of
2026-12-23 in ``.ci/run`` on a clean clone of 60b08fa), and those of the
earlier sections from the run on a clean clone of ce6bc45, at the five corners tt, ss_hot,
ss_cold, ff_cold and ff_hot, with every leaf block simulated from its
capacitance extraction: gm_cell in all five ladder positions, bias_gen and
ladder_rc.

1 Findings on the plan
======================

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Status
   * - 1
     - A ladder with RL = 0.51 Rs cannot be built from identical cells,
       because a self-termination cannot be scaled by capacitors.
     - high
     - Equally terminated ladder, every coefficient one unit input, the
       input doubled on node 1 for 0 dB gain.
     - ``make ladder-check`` (ideal Gm-C against the LC prototype within
       0.05 dB), then the ac rows.
     - Made. The prototype was re-derived (C1 1.099, L2 1.219, C2 0.2304,
       C3 1.417, L4 1.297); deviation 4e-14 dB. Every ac row is met.
   * - 2
     - A folding-node pole near 20 times the cut-off peaks the band edge
       above the 2 dB ripple limit, worst at ff_cold.
     - high
     - A kit poly lead resistor in series with every integrating capacitor,
       RC equal to the inverse of the folding pole.
     - cell bench ``integ_excess_deg`` (row integ_excess_hi_max,
       at most 1.4 deg), ripple rows at every corner and on 20 seeds;
       model_fc_hi_max, with the folding pole and the series resistor in
       the model.
     - Made. The drawn cell's wiring lowered the folding pole, and the series
       resistors were moved to 0.48 ns (design notes, note 19). Excess
       phase from -1.56 deg (a lead, ss_cold) to 1.15 deg (ff_hot); ripple
       at most 1.77 dB over the corners and 1.13 dB on 20 seeds. The model
       carries both, and model_fc_hi_max reads 0.17 % at tt (0.32 % at
       worst over the corners in a run outside CI before bias_gen and
       ladder_rc were drawn, design notes, note 22).
   * - 3
     - An input pair at gm/Id 10 with a +2.5 dB ladder gives -33 to
       -37 dBc at the slow and cold corners.
     - high
     - 0 dB ladder, input pairs at gm/Id of 9 or less at the highest
       setting.
     - im3 bench at every corner, at the top setting and at the 14 MHz
       setting.
     - Made. Met at every corner after the in-phase pairing (section 3):
       worst -48.6 dBc at ff_cold at the 14 MHz setting.
   * - 4
     - Constant 35 uA folding sources and sinks add 3 to 7 times the input
       pair's noise at the lowest setting.
     - high
     - The output branch follows ITUNE (floor of 10 uA plus a tuned part),
       sinks with long L.
     - noise bench, lowest and highest settings, each device's share
       printed.
     - Made. At most 194 uV rms at the lowest setting (limit 250,
       stretch 180) and 162 uV rms at the highest, after the sinks
       were made longer and narrower (design notes, note 16).
   * - 5
     - A CMFB on the NMOS sinks makes the branch current the small
       difference of two large currents.
     - medium
     - The sinks set the branch current from the control branch; the CMFB
       trims a PMOS part (0 to 17 uA).
     - branch bench on 20 seeds (row branch_spread_mismatch); im3 bench
       ``branch_fc14_ua``.
     - Made. At most 4.2 % from the mean of the five cells on 20
       seeds.
   * - 6
     - VCM = 0.55 VDD leaves the tails and the replica in triode at ss_cold.
     - high
     - VCM = 0.6 VDD; tails and replica at least 50 mV above saturation at
       the highest setting.
     - cell bench ``sat_margin_hi_max_mv`` (row sat_margin_hi_max); accm
       bench with the source common mode 20 mV each way (row fc_cm_shift).
     - Made. Margin at least 78 mV; cut-off shift at most 0.18 %.
       The second DC state met on the way is covered by the latch bench
       (section 3, and design notes, notes 11 and 18).
   * - 7
     - Two CMFB loops sense node 1, and a 10 mV offset moves most of a
       branch current between its two cells.
     - high
     - The CMFB outputs (CMO) and trim gates (CMC) of both node-1 cells are
       tied into one loop.
     - cell bench: the node-1 pair with its loop opened
       (``cm_pm_*_node1_deg``); branch spread on 20 seeds.
     - Made. Phase margin at least 84.3 deg on every load, node 1
       included.
   * - 8
     - A 40 MHz reject tone at the top setting sits near 1.5 times the
       cut-off at ff_cold, and a unit B that never switches on still
       passes.
     - medium
     - func at the low range's lowest ITUNE, RANGE switched mid-run, output
       common-mode step printed; a planted fault inverts the range select
       of unit B.
     - func bench (rows function_*, range_cm_step); fault
       range_select_inverted against fc_hi_max.
     - Made. Reject at least 51.1 dB, pass at least -0.55 dB, CM step
       at most 41.7 mV with RANGE rising (over 50 mV when it falls), and
       the fault is caught.

2 Second reading of the plan
============================

The numbers R1 to R3 keep these cases apart from the numbers of the review
of the in-phase pairing.

.. list-table:: Cases of the second reading
   :header-rows: 1
   :widths: 4 34 28 17 17

   * - No.
     - Case
     - Fix
     - Covering run
     - Status
   * - R1
     - IM3 was only run at the top tuning current. At ff_cold a 14 MHz
       cut-off needs about half the top gm, where the input pairs run near
       gm/Id 14 and IM3 misses -36 dBc.
     - The im3 bench finds the tuning current for a 14 MHz cut-off at each
       corner by bisection and gives the worse of the two runs as im3_dbc.
     - im3 bench at every corner.
     - Made. The case held on the first cut (-23.7 dBc at ff_cold), and the
       in-phase pairing closed it (case 9 and design notes, note 15).
   * - R2
     - The output branch current is smaller than the peak signal current
       of the node-1 cells (45 uA for two 50 mV tones at the top).
     - The tuned part of the sink follows the tail current.
     - im3 bench ``branch_fc14_ua`` and the fold rows (case 12).
     - Made. After the pairing the node-1 cells carry only their
       capacitor current in band, and the tuned part was lowered to 0.5
       of the tail for noise (note 16); case 12 judges the branch.
   * - R3
     - One CMC port joins the CMFB output and the trim gates inside the cell,
       so the extracted cell's CM loop cannot be opened.
     - gm_cell brings out CMO and CMC as two ports; the ladder ties them
       (all four at node 1); the cell bench opens the loop between them.
     - cell bench rows cm_pm_*.
     - Made.

3 Review of the in-phase pairing
================================

The input pairs were changed so that each tail holds the a+ and b- gates,
(INAP, INBN) and (INAN, INBP) in each unit, which are in phase in the
passband because the ladder crosses every subtracted state; node 1 became
XG1 on (IN, -V1) and XG2 on (IN, -I2) (design notes, note 15). The review
of that change found four cases.

.. list-table:: Cases of the in-phase pairing
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Status
   * - 9
     - A pairing defined by the sign of a port name rather than by the
       signal can put positive feedback on node 1 (the ladder latches to a
       rail) or join two drains on one folding node (no gain).
     - high
     - Each tail holds two gates that are in phase in the passband, with
       drains on opposite folding nodes.
     - cell bench: a and b driven in phase from one source in the
       subtracting sense (rows inphase_band, to 40 MHz, and
       inphase_reject, to 1 GHz); the startup and latch benches; every ac
       row.
     - Made. In-phase output at least 67.3 dB below the single-input
       output up to 40 MHz (a b input of the wrong sign reads -6 dB), and
       at least 50.8 dB over the whole sweep to 1 GHz. The first drawn
       cell gave 36.1 dB there; the tail and folding tracks were
       rebalanced (design notes, note 25).
       Start-up settles in at most 2.65 us and every ac row is met.
   * - 10
     - The node-1 pairs compare the input with V1 and I2, so a source
       common-mode error sits across every node-1 pair.
     - high
     - Every CMFB reference and the replica gate take the input common
       mode, sensed by two 94 kohm res_high_po arms and a 2 pF MIM.
     - accm bench at the lowest and highest settings with the source common
       mode at VCM +-50 mV (rows cm50_shift_* and cm50_ripple_*, every
       corner) and +-100 mV (printed); the noise bench at +-50 mV at ff_hot,
       run once.
     - Made. At +-50 mV the cut-off moves by at most 0.52 % and the
       ripple is at most 1.65 dB. At -100 mV the highest setting
       has no working state at ss_cold and ss_hot (printed as a 100 %
       shift; design notes, note 17). Noise at ff_hot at the lowest setting
       is 191.2 uV rms at VCM, 191.2 at +50 mV and 191.6 at -50 mV
       (highest setting 159.4, 160.4 and 158.8), from
       ``signoff sim`` on copies of the noise bench with the source common
       mode moved, not kept. These three runs came before unit B's tail
       switches were resized (note 21) and before bias_gen and ladder_rc were
       drawn; the whole run with every block drawn gives 194.0 and
       161.6 uV rms at VCM.
   * - 11
     - Each tail follows the mean of two gates, so it falls with the
       in-phase signal and can leave saturation during the two tones.
     - medium
     - The margin is taken over the two-tone transient, not at rest; tails
       W/L = 5/2 with a low saturation voltage.
     - im3 bench ``tail_margin_mv``, the least Vds - Vdsat of every tail
       over the 14 MHz two-tone run (row tail_margin_im3).
     - Made. At least 118 mV at every corner.
   * - 12
     - A 40 MHz blocker of 100 mV peak needs twice the current of a branch
       sized for the in-band signal alone.
     - medium
     - Every output branch carries at least 1.5 times its peak current with
       the IM3 tones and with the blocker at the 14 MHz setting, so it keeps
       at least a third of its rest current.
     - im3 bench ``fold_min_pct`` (row fold_min_im3, tones and a 100 mV
       40 MHz blocker); func bench with its 40 MHz tone at 100 mV peak
       (rows fold_settled_func and fold_min_func).
     - Made. At least 46.3 % of rest with the tones and the blocker at
       the 14 MHz setting, and 45.0 % over the whole func run with the
       RANGE edge included (45.3 % before the edge and from 1 us after it).
       The edge first took the branch to 20 % of rest; unit B's tail
       switches were made slower (design notes, note 21).

4 Review of the power-down, drawn-block and tuning-loop plan
=============================================================

The plan gained a power-down mode, every block of the filter drawn, and a
tuning loop that counts a master oscillator built from gm_cell against the
reference clock and searches a current DAC. Power-down and the drawn blocks
are built; the tuning loop is not, so its runs are listed as not yet made.
Figures marked as from the whole run are from the run named in the README.

.. list-table:: Findings on the power-down, drawn-block and tuning-loop plan
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Status
   * - 13
     - A master whose amplitude is left to a small negative-conductance
       cell either fails to start (a 1.6 deg lead at ss_cold) or grows
       until compression halves Gm (a 1.1 deg lag at ff_hot), because its
       cells see the whole node swing.
     - high
     - A fixed positive loss of about 0.05 Gm, larger than the worst lag,
       and an amplitude loop holding 20 to 25 mV peak; comparator
       hysteresis under a quarter of that.
     - Loop bench: master amplitude and f_osc against Gm / (2 pi q C0) at
       the four range ends and every corner.
     - Made on the master's schematic (tune_osc, with the extracted
       gm_cell and bias_gen): the osc bench holds 21.7 to 22.4 mV at the
       four range ends and every corner, with f_osc within 0.67 % of
       Gm / (2 pi C) (ss_cold) and AMP_OK high throughout (run on
       5615bd5, design notes, note 35). In the loop bench the master holds
       21.94 to 22.67 mV over the last count window with f_osc within
       0.58 % of Gm / (2 pi C) at every range end and corner.
   * - 14
     - The loop locks Gm / C, but the cut-off also moves 1.4 to 2.2 % a
       degree of integrator excess phase, which spans about 2.7 deg over
       the corners; a 3 % locked error cannot be reached with a fixed
       series resistor.
     - high
     - k = fc / f_osc from tt at each range end; locked error held at 5 %
       and printed against a 2 % goal, with the split between the master
       and the change of k.
     - Loop bench at every corner.
     - Made (loop bench in the run on 5615bd5 named in the README). k is
       taken at tt for each range end (``make loop-k``); over the five
       corners it spans 1.1050 to 1.1250. The locked error is at most
       0.85 % (ff_hot, hi_min) against the 5 % row and the 2 % goal; of
       it, the master's own error against its target is at most 0.53 %
       and the change of k from tt at most 0.74 % (ss_hot, hi_max), both
       printed for each target.
   * - 15
     - PD pulled only the outputs and VCM, so V1, I2 and V3 kept a latched
       charge and a wake-up could start latched and take up to 7.3 us.
     - medium
     - PD pulls every state node pair to VSS through shunts in the cells
       that drive them, with the bias nodes and VCM, so every wake-up
       starts from zero.
     - pd bench at every corner: PD raised from the working state and from
       both latched states (row wake, at most 5 us; rows pd_idd_tt and
       pd_idd for the current in power-down).
     - Made. Wake-up in at most 2.6 us and power-down current at
       most 1.24 uA (ff_hot), 0.033 uA at tt, in the whole run.
   * - 16
     - A whole calibration of 32 768 reference cycles on transistors is
       over 30 CPU minutes a corner against a 10-minute budget.
     - high
     - CI runs the last decisions of the search on transistors from a
       preset code; the whole calibration runs on the logic with a
       characterised real-number master, comparator and DAC; the full
       transistor calibration is a make target.
     - Loop bench in CI; the recorded make target.
     - Not yet made.
   * - 17
     - tune_ctrl had no RANGE, TARGET or PD input, raised LOCKED at an end
       code, left OSC_EN high with CLK stopped, and a DAC near 100 uA
       would latch the ladder (80 uA at ss_cold latches).
     - medium
     - Synchronised RANGE, TARGET and PD that restart the search; LOCKED
       only within one code step of TARGET; FAULT at either end code, on a
       zero count and from a CLK watchdog; DAC full scale at most 48 uA.
     - Logic bench around the model; loop bench from the top code at
       ss_cold; for the filter, the itune64 bench (rows itune64_settle and
       itune64_pass) at every corner.
     - The filter's part is made: with ITUNE at 64 uA in the high range
       the filter starts and holds its working state at every corner
       (settled within 3.41 us, whole run). The logic bench is made with
       ``signoff sim`` (commands logic_cases and logic_reset): RANGE, TARGET
       and PD changes during and after a search, unreachable targets, MCLK
       stopped and CLK stopped end with no failure over 88 runs, and the
       reset test sees no unknown output in 1 017 540 samples. The DAC's
       full scale is at most 48 uA in the dac bench (rows dac_full_scale
       and dac_full_scale_mismatch). The loop bench runs from a preset code
       near each target, not from the top code; the whole calibration on
       transistors from the top code at ss_cold is the make target of the
       next step and is not yet made.


5 Review of the drawn filter before the tuning loop
===================================================

With power-down in place and every leaf block drawn, the landed filter was
read and rerun, and a few held-out runs were made on its extracted view.
Three findings bear on the tuning loop, which reuses the cell and adds
latches, and one on the filter's own yield.

.. list-table:: Findings on the drawn filter
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Status
   * - 18
     - Nothing showed that the master, two gm_cells in a loop with a
       negative-conductance cell, starts. A master cell can sit in the
       filter's second DC state, and a stopped master makes a zero count,
       which a search reading it as too slow drives to the top code.
     - high
     - The master's start-up is shown from OSC_EN at either end code and
       from forced-apart outputs at every corner, within 10 us; a zero
       count is FAULT.
     - Master start-up row at every corner; the logic bench's case with
       MCLK stopped.
     - Made (oscstart bench in the run on 5615bd5, design notes,
       note 35): from OSC_EN at the lowest and highest DAC currents (4 and
       47 uA) the amplitude enters its window in 1.45 to 2.90 us at every
       corner, and from outputs forced 0.3 V apart in 4.44 to 9.62 us at
       4 uA (slowest ss_cold) and 1.31 to 5.94 us at 47 uA, with AMP_OK
       high at the end of every start. The forced-apart 4 uA start first
       cycled at ff_cold, because the wind-up reset fired while the
       envelope passed through the window; a reset now needs its
       condition for 0.4 to 0.6 us. A stopped MCLK ends in FAULT in the
       logic bench (logic_cases).
   * - 19
     - In 16 runs of the ac, noise, im3 and accm benches the operating
       point converged only through ngspice's transient fallback, which
       can leave a latch undecided in a bench with flip-flops.
     - medium
     - Trace the fallback; the loop bench starts from a converged point or
       a supply ramp and says which.
     - The trace and the record of which benches still fall back, in the
       design notes (note 33); the loop bench's start.
     - Made. The fallback came from gmin stepping entering the ladder's
       latched common-mode state before the bias came up, not from the
       latches; a bench-only common-mode guide that carries no current at
       the working point keeps it on the working branch. In the run on 60b08fa
       no operating point used the fallback (10 needed true gmin
       stepping); in the run on 5615bd5 one point of the branch bench
       (mismatch seeds, no latch) did, not yet traced. The loop bench's
       transients start from a supply ramp (uic) with reset held through
       it, and the bench fails if the log of its DAC law, master law or
       any transient shows the fallback.
   * - 20
     - The latch release at ss_cold rose from 6.4 to 18.3 us when bias_gen
       and ladder_rc were drawn, against a 20 us row, with the cause not
       studied; the master's cells meet the same state.
     - medium
     - Latch release under 10 us at every corner as a budget; the row
       stays at 20 us.
     - Row latch_release at every corner, with the cause and the attempt
       in the design notes (note 32).
     - Made. The ladder passes close to the point where the latched state
       ceases to exist; no bias node is slow. The power-down devices, not
       the drawing, moved this start to the edge (latched with a schematic
       bias_gen), and the drawn bias_gen's 2.7 mV higher VBPC brought it
       back to 18.3 us. With the five IBIAS copies at
       5.5 uA the slowest release is 5.4 us (ss_cold) in the whole run,
       against 18.3 us.
   * - 21
     - Ripple with mismatch was run at tt only. Held-out draws at ff_hot
       gave 1.50 to 1.93 dB at the high range's lowest ITUNE, so about one
       chip in a hundred would miss 2 dB. The cause is the untracked
       folding pole, a lag of about 1.4 deg at the lowest settings that the
       excess-phase row, held at the highest cut-off, does not see.
     - high
     - The series element that follows the folding pole, built before the
       loop; ripple with mismatch also at ff_hot.
     - Rows integ_phase_lo_min to integ_phase_hi_max (integ bench, within
       0.7 deg either way at every corner); rows of ripple and attenuation
       with mismatch on 10 seeds at ff_hot; the plan's goals (1.5 dB,
       35 dB) printed as stretch rows.
     - Made. Excess phase -0.45 to +0.37 deg over the four range ends and
       the five corners; ripple with mismatch at ff_hot at most 1.35 dB on
       10 seeds and 1.03 dB at tt on 20 seeds; least attenuation 36.2 dB;
       every goal met, in the whole run.

6 Second reading of the tuning loop and the assembly
====================================================

Before the loop was built, the plan's sections on the loop, the series
element and the assembly were read again, hunting failures at limits,
errors and mode changes and against the budgets, with the plan's own
figures and the kit's rules.

.. list-table:: Findings of the second reading of the loop and the assembly
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Status
   * - 22
     - The negative conductance was set by a slow amplitude loop while the
       master's loss follows Gm. A search step from 24 to 12 uA grows the
       envelope to 100 mV within one short window (2 to 5 % compression);
       a step up lets it fall below the comparator's hysteresis. A linear
       DAC's lowest code is 0 A, where no master starts.
     - high
     - The negative-conductance tail from the same ITUNE copy as the loss,
       so the amplitude loop trims only their ratio; a count only after a
       settle time or an amplitude-valid flag; a DAC floor current below
       the lowest range end.
     - Master step rows at every corner; the start-up row at the lowest
       code; a real-number master with envelope dynamics.
     - Made on the master's schematic, except the real-number master's
       envelope, which comes with the calibration on the model. After
       ITUNE steps of 24 to 12 uA and 12 to 18 uA the amplitude stays
       within 21.3 to 23.2 mV over the count window and f_osc within
       0.25 % at every corner, and AMP_OK does not fall (oscstep bench,
       ``signoff sim`` at the five corners). The master, its negative
       conductance and its loss run from the same ITUNE copy. The DAC's
       floor current is a row of the dac bench (dac_floor).
   * - 23
     - A gated count reads either neighbour of the true count. With an
       11-bit linear DAC one step moves the 14 MHz count by only 0.65 at
       ss_hot, so a right code meets an exact lock test for some gate
       phases only, and a plain binary search that decides wrongly near
       the answer ends up to 9 codes off, neither locked nor at an end.
     - high
     - LOCKED within the larger of one step's count change and 2 counts;
       the full-window part starts 2 short counts back (or sub-binary
       steps); a search that ends outside the window retries once, then
       raises FAULT.
     - Logic bench with a random gate phase, TARGET swept in single counts
       at the tt and ss_hot laws; the loop bench's last decision on the
       full window.
     - Logic bench made (``signoff sim``, logic_sweep_tt and
       logic_sweep_ss_hot): 3 211 and 2 490 searches, every one ending
       LOCKED within the lock window or FAULT, the longest in 17 251
       reference cycles. The loop bench makes its last decisions on a
       256-cycle window, not on the full window, because a full window of
       2048 cycles is 125 us of transient a decision; in the run on
       5615bd5 it locked all four range ends at every corner, each within
       one code of its preset.
   * - 24
     - The 5 % lock budget did not close: up to 4.1 % from the integrators'
       excess phase at a 14 MHz target, 1 % for the master and 0.1 % for
       code and count. The planned cure could not be biased where the poly
       resistor sits, because a triode NMOS there has its source at the
       node's common mode.
     - high
     - The element is an NMOS between each grounded MIM's bottom plate and
       VSS, its gate from a tail-current replica referenced to VSS, in the
       ladder and in the master; the bridging pair keeps no series part.
     - The integ bench at the four range ends and every corner; the gate
       bias's operating point at ss_cold, 1.62 V, with the source common
       mode 75 mV low and 100 mV high (row element_triode); the loop
       bench's locked error.
     - The element and its rows are made: excess phase within 0.45 deg
       of zero at every range end and corner, and the element at least
       99.8 mV below saturation at every corner (ff_cold). At ss_cold,
       1.62 V, its gate sits at 0.79 V (lowest setting) and 1.01 V
       (highest) with 112 mV of margin, the same with the source common
       mode 75 mV low and 100 mV high, in the whole run. The loop bench's locked error is at most
       0.85 % at every range end and corner (run on 5615bd5).
   * - 25
     - A PD change restarted the search, so every wake-up swept ITUNE for
       up to 2 ms and raised FAULT, because a search started at PD sees no
       MCLK. The 1 uA hold budget also counted the DAC's output, which is
       the filter's ITUNE.
     - medium
     - PD freezes the search and the code, holds LOCKED low and the DAC
       off, and returns both at once when it falls; only RANGE, TARGET or
       EN start a search; the hold budget excludes the DAC's output.
     - Logic bench with PD pulses before, during and after a search; the
       wake row with the tuner in hold; a hold-current row.
     - The logic's part is made (logic_cases, 11 PD runs with no failure:
       the code and LOCKED return at once when PD falls, with no new
       search). The wake row with the tuner in hold and the hold-current
       row come with the tuner's power rows in the next step.
   * - 26
     - Seven gm_cells and bias_gen already take about 0.18 mm2, so the
       filter and tuner cannot meet a 0.20 mm2 bound, and a MIM over the
       drawn cell breaks the kit's capm rules, because gm_cell routes on
       metal3 with via2.
     - medium
     - The assembled IP's bound is 0.30 mm2 with 0.20 mm2 as the goal; a
       MIM over the cells first needs gm_cell rerouted without metal3, as
       its own signed-off step.
     - DRC of the assembled IP against the capm rules with its area; the
       rerouted gm_cell's configuration.
     - Not yet made; the IP is assembled and drawn after the loop. The
       leaf blocks of the filter now take 0.200 mm2.
