=====================================
derivedladder design review
=====================================

1 Findings on the plan
======================

The plan was reviewed before design work began, by reading and hand
calculation without circuit simulation. A second reading of the plan added
three more cases. The table below keeps each failing case, its severity, the
fix taken and the run that covers it. The status column says whether that
run has been made and what it gave. Unless noted, runs are
``signoff run signoff/derivedladder.toml`` on the schematic view with
estimated wire loads, at the five corners tt, ss_hot, ss_cold, ff_cold and
ff_hot.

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
       input doubled on the input cell for 0 dB gain.
     - ``make ladder-check`` (ideal Gm-C against the LC prototype within
       0.05 dB), then the ac rows.
     - Made. The prototype was re-derived (C1 1.099, L2 1.219, C2 0.2304,
       C3 1.417, L4 1.297); deviation 4e-14 dB. Every ac row met.
   * - 2
     - A folding-node pole near 20 times the cut-off peaks the band edge
       above the 2 dB ripple limit, worst at ff_cold.
     - high
     - A kit poly lead resistor in series with every integrating capacitor,
       RC equal to the inverse of the folding pole.
     - cell bench ``integ_excess_deg`` (row integ_excess_hi_max,
       at most 1.4 deg), ripple rows at every corner and on 20 seeds.
     - Made. Excess phase at most 0.82 deg (ff_hot); ripple at most
       1.26 dB.
   * - 3
     - An input pair at gm/Id 10 with a +2.5 dB ladder gives -33 to
       -37 dBc at the slow and cold corners.
     - high
     - 0 dB ladder, input pairs at gm/Id of 9 or less at the highest
       setting.
     - im3 bench at every corner.
     - Made. -41.7 dBc at the top at tt; see case 9 below for the 14 MHz
       setting, which is open.
   * - 4
     - Constant 35 uA folding sources and sinks add 3 to 7 times the input
       pair's noise at the lowest setting.
     - high
     - The output branch follows ITUNE (floor of 10 uA plus a tuned part),
       sinks with long L.
     - noise bench, lowest setting, each device's share printed.
     - Made. At most 243 uV at ff_hot (limit 250); the sinks are the
       largest shares.
   * - 5
     - A CMFB on the NMOS sinks makes the branch current the small
       difference of two large currents.
     - medium
     - The sinks set the branch current from the control branch; the CMFB
       trims a PMOS part with 0 to 20 uA of range.
     - cell bench ``branch_*_ua`` at every corner; ac bench
       ``branch_spread_pct`` on 20 seeds (row branch_spread_mismatch).
     - Made. Branch current 82 to 85 uA at the top over the corners; at
       most 5.5 % from the mean of the five cells on 20 seeds.
   * - 6
     - VCM = 0.55 VDD leaves the tails and the replica in triode at ss_cold.
     - high
     - VCM = 0.6 VDD; tails and replica at least 50 mV above saturation at
       the highest setting.
     - cell bench ``sat_margin_hi_max_mv`` (row sat_margin_hi_max); ac bench
       with the source common mode moved 20 mV each way (row fc_cm_shift).
     - Made. The margin is at least 75 mV (ff_cold) and the cut-off moves
       by at most 0.005 %. On the way a second, latched DC state of the
       ladder was met; see design notes, note 11, and the pending list.
   * - 7
     - Two CMFB loops sense node 1, and a 10 mV offset moves most of a
       branch current between its two cells.
     - high
     - The CMFB output (CMO) and the trim gates (CMC) of both node-1 cells
       are tied into one loop.
     - cell bench: the node-1 pair with its loop opened
       (``cm_pm_*_node1_deg``); branch spread on 20 seeds.
     - Made. Phase margin 87.6 deg or more on every load, node 1
       included.
   * - 8
     - A 40 MHz reject tone at the top setting sits near 1.5 times the
       cut-off at ff_cold, and a unit B that never switches on still
       passes.
     - medium
     - func at the low range's lowest ITUNE, RANGE switched mid-run, output
       common-mode step printed; a planted fault holds unit B off.
     - func bench (rows function_*, range_cm_step); fault
       unit_b_held_off against fc_hi_max.
     - Made. Reject at least 51 dB, pass at least -1.31 dB, and the fault
       is caught. The output common mode moves by at most 38 mV through the
       RANGE change, after the fix in design notes, note 10.

2 Second reading of the plan
============================

.. list-table:: Cases of the second reading
   :header-rows: 1
   :widths: 4 34 28 17 17

   * - No.
     - Case
     - Fix
     - Covering run
     - Status
   * - 9
     - IM3 was only run at the top tuning current. At ff_cold a 14 MHz
       cut-off needs about half the top gm, where the input pairs run near
       gm/Id 14 and IM3 misses -36 dBc.
     - The im3 bench finds the tuning current for a 14 MHz cut-off at each
       corner by bisection and prints the worse of the two runs as
       im3_dbc.
     - im3 bench at every corner.
     - Made. The case holds: -28.4 dBc at tt and -23.7 dBc at ff_cold at
       the 14 MHz setting. Open, with four attempts recorded in the design
       notes.
   * - 10
     - The output branch current is smaller than the peak signal current
       of the node-1 cells (45 uA for two 50 mV tones at the top).
     - The tuned part of the sink is 0.75 of the tail current, so the branch
       carries 85 uA at the top and 40 uA at the 14 MHz setting at tt
       (peak signal about 29 uA there).
     - cell bench ``branch_hi_max_ua``; im3 bench ``branch_fc14_ua``.
     - Made. A further run with the tuned part at 1.0 did not change IM3 at
       the 14 MHz setting, so the branch is not what limits.
   * - 11
     - One CMC port joins the CMFB output and the trim gates inside the cell,
       so the extracted cell's CM loop cannot be opened.
     - gm_cell brings out CMO and CMC as two ports; the ladder ties them
       (all four at node 1); the cell bench opens the loop between them.
     - cell bench rows cm_pm_*.
     - Made.
