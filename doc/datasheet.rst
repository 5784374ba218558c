=====================================================
derivedladder datasheet
=====================================================

1 Description
=============

derivedladder is a fourth-order elliptic Gm-C low-pass channel filter for
the zero-IF baseband of a GNSS receiver, in SKY130 (sky130A) at 1.8 V. It
simulates an equally terminated LC ladder with 0.5 dB design ripple and one
notch at 1.73 times the cut-off. Five identical dual-input folded-cascode Gm
cells (gm_cell) drive grounded cap_mim_m3_1 pairs, and one floating pair
forms the notch. Each grounded pair returns to VSS through a triode NMOS
series element whose gate comes from a replica of the cell's tail current.
The element's zero cancels the lag of the cell's folding pole at every
setting, in both ranges and over the corners, because both follow the
square root of the tail current and of the mobility.

The cut-off follows the tuning current ITUNE continuously. A replica
branch in every cell sets each input pair's tail, its folding share and the
output branch from ITUNE, so the sink and folding noise stays a fixed
fraction of the input pair's. RANGE selects the upper range by biasing a
second input unit that sits in parallel with the first, which doubles the
transconductance at the same ITUNE. No switch sits in the signal path and
the capacitors never change. The same ITUNE endpoints, 5.5 uA and 50 uA,
cover both ranges at every corner without trimming. RANGE and PD enter
through Schmitt triggers, and PD turns every current off and pulls every
node to VSS, so each wake-up starts from the same state as power-up.

Every block is drawn in Magic from the kit's device generators: gm_cell,
the bias generator bias_gen with the mode inputs, and ladder_rc, which holds
the MIM pairs built from one unit MIM, their series elements with the
replica that biases them, the floating pair and the input common-mode
sense. Each passes DRC and LVS in its own
sign-off, and the filter is simulated from their capacitance extractions.

The ladder and its cells are shown below. Each cell forms gm (a + b), and a
minus sign is a pair of crossed wires.

::

     IN --a-> G1 <-b- -V1        IN --a-> G2 <-b- -I2      (both drive V1)
     V1 --a-> G3 <-b- -V3   ->  I2
     I2 --a-> G4 <-b- -I4   ->  V3
     V3 --a-> G5 <-b- -I4   ->  I4 = OUT

     V1: C1   I2: L2   V3: C3   I4: L4 with the 1 pF load   C2: floating, V1 to V3
     INP, INN -> 2 x 94 kohm and 2 pF -> sensed input common mode, the VCM pin of every cell
     IREF, ITUNE -> bias_gen -> one ITUNE/4 copy and one 5.5 uA copy per cell, VBPC, VBNC, VCM
     IREF, ITUNE, RANGE -> bias_gen -> ISE -> replica diode -> gate of every series element
     RANGE, PD -> Schmitt triggers in bias_gen -> every cell

2 Ports
=======

The filter is the subcircuit ``derivedladder`` in ``spice/derivedladder.spice``.
Its ports are listed below in subcircuit order.

==============  =========  =====================================================
Port            Direction  Function
==============  =========  =====================================================
INP, INN        input      differential input, driven from 2 kohm differential
OUTP, OUTN      output     differential output, for a load of 1 pF per side
ITUNE           input      tuning current into the pin
IREF            input      10 uA bias current into the pin
RANGE           input      CMOS level, 0 selects 4.0 to 7.5 MHz, 1 selects 7.0 to
                           14 MHz
PD              input      CMOS level, 1 powers the filter down
VCM             output     common-mode reference for the source stage, 0.6 VDD
VDD, VSS        supply     supply and ground
==============  =========  =====================================================

3 Operating conditions
======================

Every figure in this datasheet holds within the conditions below.

==========================  ======================================================
Condition                   Range
==========================  ======================================================
supply VDD                  1.62 to 1.98 V
temperature                 -20 to 85 C
input common mode           VCM -75 mV to VCM +100 mV at the highest setting of
                            the slow corners, VCM +-100 mV elsewhere
ITUNE                       5.5 to 50 uA for the full span of both ranges
                            (2 to 60 uA accepted by bias_gen)
IREF                        10 uA
load                        1 pF per side (ADC sampling capacitor)
==========================  ======================================================

The corners of every run are tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C),
ss_cold (1.62 V, -20 C), ff_cold (1.98 V, -20 C) and ff_hot (1.62 V, 85 C),
with resistors and capacitors at their high corner on ss and their low
corner on ff.

4 Results
=========

The table below gives each row of the specification, the series element's
rows and the power-down rows, with the worst figure over the five corners,
or over the mismatch seeds where it says so. The transistor figures are
from the whole run of ``signoff run signoff/derivedladder.toml`` in
``.ci/run`` on a clean clone of 60b08fa on 2026-12-23, with every leaf
block (gm_cell in all five ladder positions, bias_gen and ladder_rc)
simulated from its Magic extraction, capacitance only, and estimated loads
on the wires between them. The model figures are from the model bench of
the same run, which signoff holds at tt only.

=================================================  ===========  ==================  ==============================  =====================  ======
Row                                                Limit        Worst               Where                           View                   Status
=================================================  ===========  ==================  ==============================  =====================  ======
cut-off, low range, lowest ITUNE                   <= 4.0 MHz   3.14 MHz            ff_cold                         extracted              met
cut-off, low range, highest ITUNE                  >= 7.5 MHz   9.07 MHz            ss_hot                          extracted              met
cut-off, high range, lowest ITUNE                  <= 7.0 MHz   6.29 MHz            ff_cold                         extracted              met
cut-off, high range, highest ITUNE                 >= 14 MHz    17.8 MHz            ss_hot                          extracted              met
ITUNE span within a range                          <= 12        9.09                every corner                    extracted              met
passband ripple, four settings                     <= 2 dB      1.14 dB             ff_hot, highest setting         extracted              met
attenuation beyond 1.6 fc, four settings           >= 30 dB     36.5 dB             ss_hot, highest setting         extracted              met
ripple with mismatch, lowest / highest             <= 2 dB      0.70 / 1.03 dB      20 seeds, tt                    extracted              met
attenuation with mismatch, lowest / highest        >= 30 dB     36.5 / 36.2 dB      20 seeds, tt                    extracted              met
ripple with mismatch, four settings                <= 2 dB      1.35 dB             10 seeds, ff_hot, highest       extracted              met
input noise, lowest setting                        <= 250 uV    186 uV rms          ff_hot                          extracted              met
input noise, highest setting                       <= 250 uV    163 uV rms          ff_hot                          extracted              met
IM3, 5 and 6 MHz tones of 50 mV peak               <= -36 dBc   -49.4 dBc           ff_cold, 14 MHz setting         extracted              met
CM loop phase margin, lowest / highest             >= 55 deg    85.7 / 86.3 deg     ff_cold                         extracted              met
cell DC gain, lowest / highest                     >= 40 dB     44.1 / 44.2 dB      ff_hot                          extracted              met
integrator excess phase, four range ends           +-0.7 deg    -0.45 deg           ss_hot, highest setting         extracted              met
series element below saturation                    >= 50 mV     99.8 mV             ff_cold, lowest setting         extracted              met
supply current, highest setting                    <= 3.0 mA    2.19 mA             tt                              extracted              met
function, 40 MHz reject / 1 MHz pass, tt           >= 30 / -6   53.6 / -0.45 dB     tt                              extracted              met
function, 40 MHz reject / 1 MHz pass               >= 30 / -6   50.5 / -0.65 dB     ff_cold / ss_hot                extracted              met
start-up from the supply ramp                      <= 20 us     2.76 us             ss_hot                          extracted              met
release from either latched state                  <= 20 us     5.4 us              ss_cold                         extracted              met
power-down current, tt                             <= 1 uA      0.043 uA            tt                              extracted              met
power-down current, every corner                   <= 5 uA      1.24 uA             ff_hot                          extracted              met
wake-up from PD, working and latched starts        <= 5 us      2.7 us              ss_cold                         extracted              met
model cut-off against transistors, lo_min          <= 3 %       0.20 %              tt                              model                  met
model cut-off against transistors, lo_max          <= 3 %       0.62 %              tt                              model                  met
model cut-off against transistors, hi_min          <= 3 %       0.24 %              tt                              model                  met
model cut-off against transistors, hi_max          <= 3 %       0.65 %              tt                              model                  met
=================================================  ===========  ==================  ==============================  =====================  ======

The stretch rows are printed and gate nothing. IM3 of -42 dBc is met
(-49.4 dBc), and noise of 180 uV rms is met at the highest setting (163 uV)
and missed at the lowest (186 uV at ff_hot). The plan's goals of 1.5 dB
ripple and 35 dB attenuation are met at every corner and over both mismatch
runs.

5 Tuning law
============

The cut-off is the -3 dB point against the gain at 10 kHz. The table below
gives it against ITUNE in both ranges at tt and at the slowest and fastest
corners, from the tuning bench (``make datasheet``, run of 2026-12-23 on
the circuit of section 4, every block extracted, 50 points a decade, which
reads up to 0.15 % below the ac bench's 100 points a decade).

==========  =========  =========  =========  =========  =========  =========
ITUNE (uA)  low, tt    low,       low,       high, tt   high,      high,
                       ss_hot     ff_cold               ss_hot     ff_cold
==========  =========  =========  =========  =========  =========  =========
4.0         1.93       1.52       2.41       3.85       3.04       4.81
5.5         2.52       1.99       3.14       5.03       3.98       6.29
7.5         3.24       2.56       4.05       6.47       5.11       8.11
10          4.06       3.21       5.10       8.11       6.41       10.20
14          5.23       4.13       6.60       10.44      8.22       13.20
20          6.71       5.29       8.53       13.38      10.53      17.03
28          8.37       6.56       10.69      16.64      13.01      21.29
40          10.33      8.06       13.31      20.45      15.94      26.41
50          11.66      9.06       15.10      22.99      17.81      29.75
60          12.78      9.89       16.61      25.02      19.33      32.47
==========  =========  =========  =========  =========  =========  =========

All values are in MHz. Between neighbouring points the cut-off rises as
ITUNE to the power 0.84 at 4 uA, where the input pairs are nearest weak
inversion, falling to 0.46 to 0.50 at 60 uA. The high range runs 1.96 to
2.00 times the low range at the same ITUNE at tt. Over the corners the
cut-off at a fixed ITUNE spreads from 0.77 to 1.30 of tt, which sets the
endpoints: 5.5 uA keeps ff_cold below the lower limit of each range, and
50 uA keeps ss_hot above its upper limit.

.. image:: tuning.png

6 Frequency response
====================

The magnitude response at the four settings at tt is shown below (ac bench,
every block extracted, run by ``make datasheet`` on 2026-12-23 on the
circuit of section 4). The notch sits at 1.73 times the cut-off and the stop
band returns to about -37 dB above it.

.. image:: response.png

The ripple and the least attenuation beyond 1.6 times the cut-off at tt,
from the whole run of section 4, are listed below.

==========  ==========  ==========  ==========
Setting     Cut-off     Ripple      Attenuation
==========  ==========  ==========  ==========
lo_min      2.52 MHz    0.58 dB     37.0 dB
lo_max      11.67 MHz   0.77 dB     37.2 dB
hi_min      5.04 MHz    0.71 dB     37.6 dB
hi_max      23.00 MHz   0.80 dB     37.1 dB
==========  ==========  ==========  ==========

7 Noise
=======

Input-referred noise is integrated from 10 kHz to the cut-off of the run,
with the source's 2 kohm excluded, from .noise on the whole filter (noise
bench, every block extracted, whole run of section 4). The table below
lists it at every corner.

==========  ========  ========  ========  ========  ========
Setting     tt        ss_hot    ss_cold   ff_cold   ff_hot
==========  ========  ========  ========  ========  ========
lo_min      163.0     172.7     134.5     150.4     186.4
hi_max      138.7     143.0     114.3     127.3     162.5
==========  ========  ========  ========  ========  ========

All values are in uV rms. The density at 1 MHz is 90.9 nV/rtHz at the
lowest setting and 25.6 nV/rtHz at the highest at tt, and 106.2 and
29.2 nV/rtHz at ff_hot, from the noise bench run by ``make datasheet`` on
2026-12-23 on the circuit of section 4, every block extracted. The
densities at both settings, at tt and ff_hot, are shown below, each up to
the cut-off of its run.

.. image:: noise.png

8 Linearity
===========

IM3 is the worse of the two third-order products for two 50 mV peak
differential tones at 5 and 6 MHz, against the output tone, from 1 us
windows of a two-tone transient (im3 bench, every block extracted, whole
run of section 4). The table
below lists it at the highest setting and at the ITUNE that gives a 14 MHz
cut-off, which the bench finds by bisection at each corner.

===============  ========  ========  ========  ========  ========
Setting          tt        ss_hot    ss_cold   ff_cold   ff_hot
===============  ========  ========  ========  ========  ========
14 MHz cut-off   -54.2     -59.6     -53.8     -49.4     -54.4
===============  ========  ========  ========  ========  ========

All values are in dBc. At the highest setting IM3 is -68.3 dBc or better at
every corner. Each input tail holds two gates that are in phase in the
passband, so the pairs see only the difference of two nearly equal ladder
signals. The tails keep at least 117 mV of saturation margin through the
tones (ss_hot), and the folding cascodes keep 47.6 % of their rest current
with the tones and with a 100 mV, 40 MHz blocker (ss_cold).

IM3 over the whole tuning span comes from the real-number model, because a
transistor sweep is too long for CI (section 13.5).

9 Supply current
================

The filter draws 2.19 mA from VDD at the highest setting at tt, taken from a
transient (supply bench, whole run of section 4), against at most 3.0 mA,
and 0.043 uA with PD = 1 (section 10). The series-element bias (ISE) takes
27.5 uA of it at that setting. The output branch of each
cell follows ITUNE, so the current falls at lower settings.

10 Start-up, RANGE change and power-down
========================================

The figures of this section are from the whole run of section 4. From a
supply ramp that starts every node at 0 V, the output common mode and
an in-band tone settle within 2.76 us at every corner (ss_hot worst). The
ladder has a second DC state, with one input pair cut off, that the CMFB
trim alone cannot leave. Started in either latched state, with the source
common mode at VCM and 50 mV each way, the filter leaves it and settles
within 5.4 us (latch bench, ss_cold with the source common mode 50 mV low;
every other start within 2.7 us at every corner).

RANGE can be changed while the filter runs. In the func bench RANGE
switches in the middle of a run at the lowest ITUNE with 1 MHz and 40 MHz
tones applied. Switched from the low to the high range, the output common
mode moves by at most 40.6 mV (ss_hot) and every cell's folding cascode
keeps at least 48.1 % of its rest current (ss_cold). Switched from the high
to the low range, the output common mode moves by more than 50 mV. RANGE
enters through a Schmitt trigger (thresholds 0.72 and 1.16 V at 1.8 V), so
a level held between them keeps the last range: held at half the supply
from power-up, the filter starts in one range at every corner (settled in
2.76 us, 1 MHz gain -0.24 dB at worst).

PD = 1 powers the filter down. IREF and ITUNE are shunted to VSS inside
the IP, so a source that keeps driving them spends its own current. The
VCM divider is opened and VCM, the bias nodes, the outputs and every state
node are pulled to the rail that turns their devices off, so every wake-up
starts from the all-zero state of power-up. The figures below are from the
pd bench, with PD raised from the working state and from both latched
states and held for 8 us.

==========================================  ===========  ===========  ======================
Figure                                      Limit        Worst        Where
==========================================  ===========  ===========  ======================
supply current with PD = 1, tt              <= 1 uA      0.043 uA     tt
supply current with PD = 1                  <= 5 uA      1.24 uA      ff_hot
wake-up: output CM within 10 mV, 1 MHz      <= 5 us      2.7 us       ss_cold
gain within 0.1 dB, from PD falling
==========================================  ===========  ===========  ======================

The tuning loop will drive ITUNE from a DAC of at most 48 uA. With ITUNE at
64 uA in the high range the filter starts and holds its working state at
every corner (itune64 bench, settled in 3.03 us, 1 MHz gain -0.33 dB at
worst).

11 Behaviour with bad inputs
============================

Each case below was held for 6 us on the filter running at the highest
setting with a 1 MHz tone, with every block extracted, at tt, ss_cold and
ff_hot (``make badinputs``, run of 2026-12-23, design notes, note 29). These
runs were made on the circuit with poly series resistors and 5 uA IBIAS
copies and have not been repeated. The
recovery is the time from the input becoming valid to an output common
mode within 10 mV and a tone within 0.1 dB of their final values.

=========================  ==============================================  ==========
Input                      Behaviour while bad                             Recovery
=========================  ==============================================  ==========
ITUNE at zero              no signal passes (under 10 mV out); the          1.4 us
                           outputs rest within 11 mV of VCM at 0.3 mA
ITUNE at 100 uA            the tone passes at tt and ff_hot, the output     1.5 us
                           CM 63 to 97 mV high; the ladder latches at
                           ss_cold; 4.0 mA
IREF open                  every bias current stops and the outputs         1.4 us
                           float up to 304 mV above VCM
RANGE at half the supply   the range in use is held (Schmitt trigger)       none
source CM at VSS           no signal passes; 0.11 mA                        3.3 us
source CM at VDD           the tone falls to 13 to 20 mV, the output CM     1.2 us
                           up to 460 mV high
1 MHz at 500 mV peak       passes, the output CM moves by up to 157 mV      3.7 us
40 MHz at 500 mV peak      rejected; the 1 MHz tone is unchanged            none
=========================  ==============================================  ==========

With IREF open the ITUNE pin has no path to ground and rises to the
source's compliance.

12 Layout
=========

Each leaf block is drawn by one Magic script from the kit's device
generators and signs off on its own (``signoff run`` on its configuration in
the ``.ci/run`` of section 4, SIGNOFF PASS for each): no DRC error in the
KLayout deck or in Magic's full rules, an LVS match with its schematic in
netgen, a capacitance extraction and one row on the block alone. The
blocks are listed below. The filter has not been assembled and drawn as a
whole; the five cells and the two other blocks take 0.200 mm2.

=========  ====================  ==============================================================
Block      Size                  Matching
=========  ====================  ==============================================================
gm_cell    83.4 um x 265.3 um    common-centroid input pairs, interdigitated mirrors, the a and
                                 b gate tracks and the tail tracks on one span
bias_gen   128.7 um x 302.9 um   common-centroid IREF, ITUNE and IBIAS groups with dummies, the
                                 ISE copies in the ITUNE/4 row, interdigitated VCM divider
ladder_rc  298.5 um x 168.3 um   every capacitor from one 14.25 um unit MIM, p and n crossed
                                 over a central spine, dummy ring; the series elements of each
                                 node side by side in one row, the replica between them
=========  ====================  ==============================================================

.. image:: gm_cell_layout.png

.. image:: bias_gen_layout.png

.. image:: ladder_rc_layout.png

13 Real-number model
====================

13.1 Use
--------

``rtl/derivedladder.sv`` is a real-number SystemVerilog model of the filter
for chip simulation in Icarus (``iverilog -g2012``). It also passes
``verilator --lint-only -Wall`` with no warning. Its ports match the
circuit's, as listed below.

==============  =========  ==================================================
Port            Type       Function
==============  =========  ==================================================
INP, INN        real in    input voltages (V)
OUTP, OUTN      real out   output voltages (V)
ITUNE           real in    tuning current (A)
IREF            real in    bias current (A)
RANGE           logic in   0 low range, 1 high range
VCM             real out   common-mode reference, VCM ratio times the supply (V)
VDD, VSS        real in    supply (V)
==============  =========  ==================================================

Its parameters are listed below.

================  =====================  ==============================================
Parameter         Default                Function
================  =====================  ==============================================
STEP_NS           0.02                   fixed time step (ns)
CHARACTERISATION  "derivedladder.char"   characterisation file of one corner
CLOAD             1.0e-12                load per side (F)
IREF_MIN          5.0e-6                 IREF below which every bias current stops (A)
================  =====================  ==============================================

The step must be at most a fifth of the shortest time constant of the
states (about 0.17 ns at tt, the bridging pair through its two series
elements at the highest characterised point),
and the model stops with a message otherwise. At 0.02 ns the cut-off reads
0.2 % high at 40 MHz against a step of 5 ps. Icarus runs about 36 000
steps a second, so one microsecond takes about 1.4 s.

13.2 Equations
--------------

The model integrates the ladder's state equations in differential form. A
capacitor pair of C per side is C/2 across, and a series element pair of R
per side is 2R. Each cell k drives the current i_k of its folding pole,

.. math::

   \tau \frac{di_k}{dt} = g_m \left( x_k - a_3 x_k^3 \right) - i_k,
   \qquad x_k = a_k + b_k,

where x is held at the peak of the cubic, 1/sqrt(3 a3), beyond it. The cell
inputs are (IN, -V1) and (IN, -I2) for node 1, (V1, -V3) for I2, (I2, -I4)
for V3 and (V3, -I4) for I4. Each node n holds its MIM pair C_n behind the
series element R_n, together with the wire load and the cells' own input
and output capacitance, and the driving cells' output conductance g_o. The
node voltage follows from

.. math::

   v_n = m_n + R_n \left( \textstyle\sum i_k - g_o v_n - i_{bridge} \right),
   \qquad C_n \frac{dm_n}{dt} = \frac{v_n - m_n}{R_n}.

Nodes V1 and V3 share the bridging pair, whose voltage is a state of its
own, so their two node equations are solved together at every step. The
output node carries the load and its share of the parasitic capacitance
directly, without a resistor. The output common mode follows the sensed
input common mode with the time constant of the sense network while IREF is
present.

The tuning law (g_m, tau, g_o, a_3 and the four series elements R_1 to
R_4 against ITUNE in each range) is interpolated in log-log between the
characterised points. Below the first
point g_m falls in proportion to ITUNE, and above the last it is held, with
a warning printed once. With IREF under IREF_MIN every current stops and the
outputs hold. An unknown RANGE makes both outputs NaN, with a warning.

13.3 Characterisation
---------------------

The model reads one file per corner, written by ``meas/characterise.tcl``
from short ngspice runs of the very netlists that the filter is signed off
with (the extracted gm_cell, bias_gen and ladder_rc, through signoff's
corner header). The table below lists what each run gives.

===============================  ================================================================
Value                            Run
===============================  ================================================================
g_m against ITUNE, both ranges   one gm_cell with its own bias_gen, outputs held at the common
                                 mode, AC at 10 kHz, 10 ITUNE points from 4 to 60 uA per range
folding pole tau                 phase of the same transconductance at 20 MHz
output conductance g_o           the outputs driven differentially, at 10 kHz
third-order coefficient a_3      a and b driven with equal halves, a slow ramp of +-150 mV,
                                 fit of g1 x + g3 x^3 + g5 x^5, a3 = -g3/g1
cell input and output C          the same AC runs, mean over the points
VCM ratio                        bias_gen's VCM over VDD
MIM pairs, bridge                AC runs of the ladder_rc netlist at 30 and 300 MHz, one port
                                 driven at a time, ISE fixed at 25 uA; wire loads of the level
                                 above read from its netlist
series elements R_1 to R_4       the ladder_rc netlist on the same bias_gen's ISE at every
                                 tuning point, its node ports driven together at 30 and 300 MHz,
                                 R fitted per port
CM sense time constant           the same netlist with INP and INN driven together
===============================  ================================================================

The figures of the typical characterisation at the bench endpoints, from
the model bench of the whole run of section 4, are listed below.

==================  ============  ============  ============  ============
Figure              lo_min        lo_max        hi_min        hi_max
==================  ============  ============  ============  ============
g_m (uS)            27.5          126.4         54.7          249.0
tau (ns)            1.50          0.66          1.27          0.46
g_o (uS)            0.11          0.49          0.17          1.04
a_3 (1/V2)          6.59          1.16          6.58          1.20
==================  ============  ============  ============  ============

13.4 Agreement with the transistors
-----------------------------------

The model bench (``make model``, and bench model of ``signoff run``) makes
the block runs, runs the model's step response in Icarus at the four
settings, and runs the ac bench's deck on the transistor ladder at the same
corner. Its cut-off is the -3 dB point of the Fourier transform of the step
response against its value at 10 kHz. signoff holds the error to 3 % at tt.
The bench was also run once at the other corners with ``signoff sim``, on
2026-12-23, on the same circuit with every block extracted; the tt column
is from the whole run of section 4.

==========  ==========  ==========  ==========  ==========  ==========
Setting     tt          ss_hot      ss_cold     ff_cold     ff_hot
==========  ==========  ==========  ==========  ==========  ==========
lo_min      0.17        0.23        0.16        0.19        0.21
lo_max      0.11        0.15        0.25        0.07        0.02
hi_min      0.26        0.27        0.25        0.32        0.30
hi_max      0.17        0.23        0.30        0.06        0.05
==========  ==========  ==========  ==========  ==========  ==========

All values are absolute errors in percent. They are from the circuit with
poly series resistors; the model with the series elements was compared at
tt only (section 4 and design notes, note 31). The folding pole and the
series part both matter: at the highest setting at tt, the model with its
series resistors taken out reads 5.6 % high, and with ideal integrators
(no pole and no resistor) 0.9 % low (trials on the earlier characterisation
of design notes, note 22).

The model's reach of each range is also held at tt, so that a slip in a
characterised block shows in a figure of the model. With the ITUNE/4 copy
of bias_gen drawn at half width, the model's highest cut-off of the high
range falls from 23.3 to 15.4 MHz, under the 19.8 MHz that row
model_reach_hi requires.

13.5 Records made with the model
--------------------------------

The records below are too long for CI and use the model with the typical
characterisation (``make model-im3``, run of 2026-12-23 on the
characterisation of the extracted gm_cell, bias_gen and ladder_rc with the
series elements, Icarus, four processes). Each point of the sweep settles for 5 us and is measured
over a whole number of cycles of both tones.

The sweep takes 12 log-spaced ITUNE points from 5.5 to 50 uA in each range,
with two 50 mV peak tones, first at 5 and 6 MHz as in the specification's
row and then at 5/14 and 6/14 of the point's own cut-off. The table below
lists IM3 (the worse product, in dBc) at each point.

==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
ITUNE (uA)  low fc      low, 5 and  low,        high fc     high, 5     high,
            (MHz)       6 MHz       scaled      (MHz)       and 6 MHz   scaled
==========  ==========  ==========  ==========  ==========  ==========  ==========
5.50        2.52        -24.6       -46.7       5.02        -9.0        -46.5
6.72        2.96        -5.8        -47.5       5.91        -10.8       -47.3
8.22        3.48        -13.6       -48.4       6.94        -12.3       -48.2
10.04       4.07        -12.5       -49.4       8.12        -20.6       -49.2
12.27       4.72        -12.1       -50.5       9.43        -34.0       -50.3
15.00       5.47        -14.0       -51.7       10.91       -43.2       -51.5
18.33       6.30        -17.2       -53.1       12.55       -49.6       -52.8
22.41       7.21        -21.0       -54.6       14.34       -55.0       -54.3
27.39       8.21        -31.4       -56.3       16.32       -60.2       -56.0
33.47       9.26        -41.8       -58.0       18.36       -65.0       -57.7
40.91       10.41       -50.1       -60.0       20.59       -70.0       -59.8
50.00       11.60       -56.4       -62.1       22.85       -74.8       -61.8
==========  ==========  ==========  ==========  ==========  ==========  ==========

Wherever the cut-off lies below about 9 MHz the 5 and 6 MHz tones sit near
or above it. The output tones are then cut while the lower product at
4 MHz still passes, so IM3 against the output tone reads as high as
-5.8 dBc. These points are outside the condition of the specification's
row, which is the highest setting and, in the im3 bench, the 14 MHz
setting. With the tones scaled to the cut-off, IM3 is -46.5 dBc or better
over both whole ranges, worst at the lowest setting of the high range. In
the plot below the 5 and 6 MHz points whose 6 MHz tone lies above the
passband (a cut-off under 6 MHz times 1.0882, the ratio of the cut-off to
the ripple edge) are drawn as bare markers, because they carry no IM3
reading of the filter.

.. image:: im3.png

The long record is taken at the model's 14 MHz setting (ITUNE 21.6 uA in
the high range, found by bisection on the model's cut-off, 14.00 MHz), with
the specification's tones over 64 us after settling, so both tones fall on
whole cycles and no window is needed. Its figures are listed below, in dBc
against the larger output tone.

=====================================  ==========
Figure                                 Value
=====================================  ==========
IM3, worse product                     -54.0
IM5, worse product                     -99.3
largest spur (2 f2 - f1, 7 MHz)        -54.2
=====================================  ==========

At the same setting at tt the transistor im3 bench gives -54.2 dBc, 0.1 dB
from the model (whole run of section 4). The model's IM3 was not compared
with the transistors at other corners.

13.6 Limits of the model
------------------------

The model holds the differential small-signal ladder, its folding poles,
series elements (as resistors that follow the tuning law) and output
conductance, and the cubic of the input pairs
driven in the difference sense. It leaves out the in-phase swing of each
tail and the common-mode difference between the two inputs of a cell, the
cell's fifth and higher-order terms, and its input capacitance as a
coupling between the two inputs. It has no noise, no supply or temperature
dependence within a characterisation, no bias settling (ITUNE and RANGE act
at once) and no second DC state. A characterisation holds one corner. The
capacitance of each bottom plate beside its element is left out. Whether it
explains why the error at the highest settings rose from 0.2 to 0.6 % with
the elements was not checked.
