2 Bias generator
================

2.1 Design
----------

bias_gen turns the two bench currents into the bias of the five Gm cells. It
is drawn in xschem from the kit's sky130_fd_pr symbols and holds no feedback
loop, so every branch follows IREF and there is no start-up state to break.
With IREF missing every output stops, including the ITUNE copies, because
their NMOS cascodes hang on VBNC.

IREF (10 uA) flows into two self-cascode NMOS diodes. Each unit is an
nfet_01v8 with an nfet_01v8_lvt on top whose gate is tied to the same node.
The low Vgs of the top device holds the lower device saturated, which gives
the sinks a cascode-like output resistance without a cascode bias. One sink
unit feeds the VBPC stack and one feeds the PMOS reference of the IBIAS
copies. The five IBIAS sources and their cascodes are 1.1 times as wide as
the reference, so each cell receives 5.5 uA. The wider CMFB trim range that
this gives every cell lets the ladder leave its latched state at ss_cold
within the release time of the latch bench (design notes, note 32).

VBPC comes from a diode replica of the cell's PMOS cascode under a triode
pfet_01v8_lvt (W = 0.88 um, L = 0.75 um). VDD - VBPC is the
replica's Vsg plus the triode drop, so it follows the PMOS threshold over
process and temperature. VBNC is built the same way from one IBIAS copy into
a diode replica of the cell's NMOS cascode above a triode nfet_01v8
(W = 0.85 um, L = 8 um).

ITUNE flows into four NMOS units cascoded at VBNC. A fifth unit sinks ITUNE/4
from a PMOS reference, which is copied five times into ITUNE1 to ITUNE5. The
PMOS cascode gates (VBPT) sit below the reference gate (GIT) by the drop over
RT, so the cascode bias scales with ITUNE. The reference cascode and the five
output cascodes see the same gate and the same current, so the drains of the
reference and output sources sit at the same voltage at every setting. The
reference branch is the only part of the ITUNE path that draws supply
current.

ISE biases the series elements of ladder_rc. Two more copies of the
ITUNE/4 row source it, the second through MSE7, which conducts in the high
range only, because the folding pole's time constant falls with the tail
current, which RANGE doubles. A half-current copy of the IBIAS mirror adds a
2.5 uA floor, which keeps the replica diode in ladder_rc in strong
inversion at the lowest ITUNE. ISE is therefore ITUNE/4 plus 2.5 uA in the
low range and ITUNE/2 plus 2.5 uA in the high range. In power-down every
copy is off and MZSE pulls ISE to VSS.

VCM is taken from five equal res_high_po units at 3/5 of VDD and is decoupled
by a 2 pF cap_mim_m3_1.

2.2 Ports
---------

The ports of bias_gen are listed below in subcircuit order.

==================  =========  ===============================================
Port                Direction  Function
==================  =========  ===============================================
IREF                input      10 uA into the pin (NMOS diode, 0.71 to 0.78 V)
ITUNE               input      2 to 60 uA into the pin (NMOS diode, 0.45 to
                               0.74 V)
RANGE               input      CMOS level, through a Schmitt trigger
PD                  input      CMOS level, through a Schmitt trigger; 1 powers
                               the filter down
VCM                 output     0.6 VDD, about 43 kohm with 2 pF to VSS
VBPC                output     PMOS cascode gate, VDD - 0.89 V at typical
VBNC                output     NMOS cascode gate, 1.26 V at typical
RSEL                output     RANGE to the cells, buffered
PDOWN               output     PD to the cells, buffered
ITUNE1 to ITUNE5    output     ITUNE/4 each, sourced into a cell node between
                               0.45 and 0.8 V
IBIAS1 to IBIAS5    output     5.5 uA each (0.55 IREF), sourced into a cell
                               node between 0.45 and 0.8 V
VDD, VSS            supply     1.62 to 1.98 V
ISE                 output     series-element bias, ITUNE/4 (ITUNE/2 in the
                               high range) plus 2.5 uA, sourced into the
                               replica diode of ladder_rc between 0.6 and 1.1 V
==================  =========  ===============================================

2.3 Device sizes
----------------

The sizes are in um with nf = 1 and no multiplier, and matched units are
separate instances. The bench reads device quantities by hierarchical name
(for example x2.xmpt1), so instance names must not change. The schematic
carries the same reason beside each device.

==========================  =============  ===========  ======================================================
Devices                     Model          W / L        Reason
==========================  =============  ===========  ======================================================
MNREF1, MNREF2, MNBP, MNIB  nfet_01v8      4 / 4        5 uA a unit, W/L = 1 for a high Vgs so that the lvt top
                                                        device leaves 0.24 V of Vds
MNREFC1, MNREFC2, MNBPC,    nfet_01v8_lvt  20 / 0.5     self-cascode top, low Vgs, keeps the IREF copies within
MNIBC                                                   0.5 % without a cascode bias
MPBP1                       pfet_01v8_lvt  0.88 / 0.75  triode drop, sets VDD - VBPC = 0.89 V at typical, which
                                                        shares the PMOS room of the cell between its shares at
                                                        the top and its cascodes at the lowest setting
MPBP2                       pfet_01v8_lvt  2.5 / 0.5    diode replica of the cell's PMOS cascode at 2 uA/um
MPIB0, MPNB                 pfet_01v8_lvt  24 / 4       IBIAS reference and VBNC feed, W/L = 6 at 5 uA, L = 4
                                                        for output resistance and matching
MPIB1 to MPIB5              pfet_01v8_lvt  26.4 / 4     IBIAS copies, 1.1 times the reference for 5.5 uA and
                                                        a wider CMFB trim range in the cells
MPIBC0, MPNBC               pfet_01v8_lvt  16 / 1       cascodes on VBPC, low Vsg leaves the mirror 0.3 V
MPIBC1 to MPIBC5            pfet_01v8_lvt  17.6 / 1     cascodes of the copies, 1.1 times MPIBC0 for the same
                                                        Vsg
MNBN2                       nfet_01v8_lvt  1.5 / 0.5    diode replica of the cell's NMOS cascode at 3.3 uA/um
MNBN1                       nfet_01v8      0.85 / 8     triode drop, sets VBNC = 1.26 V at typical for the
                                                        cell's 2.5/8 um sinks
MNTI1 to MNTI4, MNTO        nfet_01v8      10 / 2       ITUNE diode (four units) and ITUNE/4 sink (one unit),
                                                        ratio within 0.2 % at typical
MNTIC1 to MNTIC4, MNTOC     nfet_01v8_lvt  5 / 0.5      cascodes on VBNC, 3 uA/um at the top
MPT0 to MPT7                pfet_01v8_lvt  40 / 8       ITUNE/4 mirror, L = 8 holds the copy error under 1 % at
                                                        0.5 uA, 320 um2 a device for matching; MPT6 and MPT7
                                                        feed ISE
MPTC0 to MPTC7              pfet_01v8_lvt  80 / 0.5     cascodes, 32 times the W/L of the mirror so that the
                                                        mirror keeps 0.2 V at 0.5 uA
MSE7                        pfet_01v8      1 / 0.15     passes MPT7's copy into ISE in the high range, 20 mV
                                                        at 12.5 uA
MPSF                        pfet_01v8_lvt  24 / 8       ISE floor, the IBIAS unit at twice its L: 2.5 uA
MPSFC                       pfet_01v8_lvt  16 / 1       floor cascode, same as MPIBC0
RT                          res_high_po    0.69 / 17.5  8.6 kohm, VBPT is 0.13 V below GIT at 15 uA and keeps
                                                        the mirror saturated at the top
RCM1 to RCM5                res_high_po    0.69 / 77    36 kohm units, 10 uA at 1.8 V
CCM                         cap_mim_m3_1   31.5 / 31.5  2 pF, pole at 1.8 MHz with the divider
MRS1 to MRS6, MPS1 to MPS6  pfet_01v8,     1, 0.5 and   Schmitt triggers of RANGE and PD, thresholds 0.72 and
                            nfet_01v8      0.42 / 0.15  1.16 V at 1.8 V (feedback devices at 0.42)
MRI1, MRI2, MPI1, MPI2      pfet_01v8,     1, 0.5 /     inverters after the Schmitt triggers, RSEL and PDOWN
                            nfet_01v8      0.15
MZIR, MZIT                  nfet_01v8      2 / 0.15     shunt IREF and ITUNE to VSS in power-down, 10 mV at
                                                        60 uA
MZBN, MZCM, MZSE            nfet_01v8      0.42 / 0.15  pull VBNC, VCM and ISE to VSS in power-down
MZBP, MZGB, MZGT            pfet_01v8      0.42 / 0.15  pull VBPC and the IBIAS and ITUNE copy gates to VDD
MSCM                        pfet_01v8      10 / 0.15    opens the VCM divider in power-down, 4 mV at 10 uA
==========================  =============  ===========  ======================================================

An L = 2 mirror for the ITUNE copies gave a copy error of 1.4 % or more at
0.5 uA at typical, because the drain-induced threshold shift dominates there.
The long mirror is the reason for the large area of the ITUNE path.

2.4 Operating point
-------------------

benches/bias_gen_op.sp runs two copies of bias_gen at ITUNE = 2, 20 and 60
uA. The first copy is loaded as in the filter, with an nfet_01v8 diode (W =
10, L = 1) on every current output and 3.2 pF on VBPC and VBNC. The second
copy holds all ten outputs at 0.5 V and then at 0.8 V and reports the worst
copy error against ITUNE/4 and against 5.5 uA, and the least Vds - Vdsat of
the twenty PMOS output devices. Two replica cascodes of the cell (pfet_01v8_lvt
20/0.5 at 20 and 80 uA, nfet_01v8_lvt 10/0.5 at 10 and 80 uA) report the
room left for the cell's sources and sinks. Supply current excludes the ten
output currents. The netlist is built and the bench run from the top folder
as follows::

    tclsh scripts/netlist.tcl bias_gen
    tclsh scripts/wireload.tcl bias_gen
    ngspice -b benches/bias_gen_op.sp

The corner is chosen by editing the three lines under the Corner title of
the deck: the section of the combined library (tt, ss or ff), the supply
parameter and the .temp line.

The results below come from the schematic with estimated wire loads, run
with the present MNBN1 and MPBP1. The error and margin columns are the worst
over the three ITUNE settings and both output voltages. The ITUNE copy error
is worst at 2 uA, below the tuning span (5.5 to 50 uA); at 20 and 60 uA it
is at most 1.28 % (ff at 85 C). The table was taken with the IBIAS copies at
the reference's size (5 uA). They are now 1.1 times as wide, and the bench
reads their error against 5.5 uA, but it has not been run again since.

======  ====  ===  =========  =========  =====  ==========  =====  ======  ==========  ============
Corner  VDD   T    ITUNEk     IBIASk     VCM    VDD - VBPC  VBNC   Supply  ITUNE path  Least margin
        (V)   (C)  error (%)  error (%)  (V)    (V)         (V)    (uA)    (uA)        (mV)
======  ====  ===  =========  =========  =====  ==========  =====  ======  ==========  ============
tt      1.80  27   3.40       0.39       1.080  0.887       1.257  39.8    15.01       103
ss      1.62  -20  1.52       0.13       0.972  1.021       1.248  39.1    14.96       106
ss      1.62  85   4.78       0.27       0.972  0.916       1.351  38.5    14.98       120
ff      1.98  -20  1.93       0.55       1.188  0.849       1.171  40.9    15.01       88
ff      1.62  85   5.08       0.53       0.972  0.743       1.267  38.4    15.03       97
======  ====  ===  =========  =========  =====  ==========  =====  ======  ==========  ============

Supply current and ITUNE path current are given at ITUNE = 60 uA. At 2 uA
the supply current is 23.9 to 26.3 uA. The room left under the cell
cascodes is listed below.

======  ====  ===  ===========  ===========  =========  =========
Corner  VDD   T    PMOS source  PMOS source  NMOS sink  NMOS sink
        (V)   (C)  20 uA (V)    80 uA (V)    10 uA (V)  80 uA (V)
======  ====  ===  ===========  ===========  =========  =========
tt      1.80  27   0.298        0.178        0.626      0.508
ss      1.62  -20  0.260        0.156        0.572      0.465
ss      1.62  85   0.318        0.186        0.713      0.580
ff      1.98  -20  0.283        0.172        0.548      0.443
ff      1.62  85   0.325        0.185        0.684      0.554
======  ====  ===  ===========  ===========  =========  =========

VDD - VBPC moves by 0.28 V over the corners, while the room under the
cascodes moves by less than 0.17 V, because VBPC and VBNC track the
thresholds. VBPC sits higher than the first cut's, so the PMOS cascodes keep
room at the lowest setting, and at 80 uA the PMOS sources are left 0.16 to
0.19 V. VBNC sits 0.2 V higher, for the longer sinks.

2.5 Runs made
-------------

The bench was run by hand at the five corners in the table above. The ss and
ff sections of the combined library keep nominal resistors and capacitors,
so the resistor corners were not run. VCM is a ratio and does not depend on
them, while RT sets the ITUNE cascode drop and moves with the sheet
resistance.

A mismatch run with the tt_mm section and 12 seeds (ITUNE at 2 and 60 uA,
outputs at 0.5 V) was made once from a copy of the bench outside the
project. The spread of the ITUNE copies about their own mean was 0.80 % (one
sigma) at 2 uA and 0.24 % at 60 uA, and 0.81 % for the IBIAS copies. This
run is not part of CI.
