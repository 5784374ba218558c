1 Gm cell
=========

1.1 Design
----------

gm_cell is the dual-input folded-cascode transconductor of the filter. It
holds one gm_ota (X1), one cmfb_dda (X2) and one gm_ctrl (X3), each drawn in
xschem from the kit's sky130_fd_pr symbols. Every device keeps the symbol's
default junction expressions (ad, as, pd, ps), which the wire-load step
requires.

In gm_ota each unit (A and B) has two NMOS lvt pairs. Each pair's tail holds
one gate of input a and one gate of input b that are in phase in the
passband, (INAP, INBN) on taa and tab and (INAN, INBP) on tba and tbb, and
its drains go to opposite folding nodes fn and fp. The cell forms
gm (a + b), and the ladder crosses the b wires wherever it subtracts, so
each pair sees half of the difference of two nearly equal ladder signals. Each unit has its own PMOS
folding sources, mirrored from the share diode in gm_ctrl, and a PMOS trim
pair on CMC adds the common-mode correction. The output branch runs through
the PMOS cascodes (VBPC) and the NMOS cascodes (VBNC) into the NMOS sinks,
which set the branch current.

gm_ctrl sinks ITUNE through a replica half circuit, an input device with its
gate at VCM above four of the sixteen tail units. In the ladder the VCM pin
of every cell carries the input common mode, so the CMFB and the replica
follow the source. The unit A tail gates are
tied to ITUNE. The same gate drives the copies that set the folding share
(SHAREA) and the tuned part of the sink (SINKA), and a floor derived from
IBIAS is added to the sink. Unit B receives its tail and sink bias through
switches, and has a share diode of its own whose copy current follows the
unit B tail gate. With RANGE high, unit B is biased like unit A and the
cut-off doubles at the same ITUNE. With RANGE low, its tail and sink gates are
pulled to VSS, so its pairs and sinks carry no current, and its share diode
idles at a fraction of a microampere from IBIAS, so its shares carry about
four times that. That
keeps SHAREB near its on voltage and the output common mode within 50 mV
when RANGE rises. When RANGE falls, it moves by more than 50 mV.

cmfb_dda compares OUTP and OUTN with VCM in two NMOS pairs and drives CMO.
CMO is not connected to CMC inside the cell. The ladder ties the two, and the
cell bench breaks the loop there.

1.2 Ports
---------

The ports of gm_cell are listed below in subcircuit order.

==============  =========  ===================================================
Port            Direction  Function
==============  =========  ===================================================
INAP, INAN      input      differential input a, common mode at VCM
INBP, INBN      input      differential input b, common mode at VCM
OUTP, OUTN      output     differential output current into the capacitors
CMO             output     CMFB amplifier output
CMC             input      gate of the CMFB trim sources, tied to CMO outside
                           the cell
ITUNE           input      tuning current, sunk by the replica branch
IBIAS           input      bias current for the CMFB tails and the sink
                           floor, 5.5 uA from bias_gen in the filter and
                           5 uA on the cell's own bench
RANGE           input      CMOS level, 1 enables unit B (upper range)
PD              input      CMOS level, 1 powers the cell down
VCM             input      common-mode reference, the sensed input common
                           mode in the ladder
VBPC            input      PMOS cascode gate bias
VBNC            input      NMOS cascode gate bias
VDD, VSS        supply     supply and ground
==============  =========  ===================================================

1.3 Device sizes
----------------

The sizes below are per finger, in um, with nf = 1 for every device. The
netlist names each device with an X prefix (Maap becomes XMaap). The
benches never read a device of the cell by name, because extraction
renumbers them; they read bench copies (benches/sense.inc), whose sizes a
test holds to the netlist.

The devices of gm_ota are listed below.

======================  =============  ========  ====  ==========================================================
Devices                 Model          W / L     mult  Reason
======================  =============  ========  ====  ==========================================================
Maap, Mban, Mbap, Maan  nfet_01v8_lvt  1.5/0.5   2     unit A input devices, Maap and Mban on taa, Mbap and Maan
                                                       on tba, gm/Id about 9 at the highest setting
Mabp, Mbbn, Mbbp, Mabn  nfet_01v8_lvt  1.5/0.5   2     unit B input devices, as unit A on tab and tbb
Mtaa, Mtba              nfet_01v8      5/2       16    unit A tails, four times the replica tail, Vdsat below
                                                       0.12 V, long L so that a high input common mode
                                                       cannot raise the tail current
Mtab, Mtbb              nfet_01v8      5/2       16    unit B tails, as unit A
Msap, Msan              pfet_01v8_lvt  40/2      4     unit A folding share, four times the share diode (tail
                                                       half plus half a tail of tuned sink), long L for output
                                                       resistance
Msbp, Msbn              pfet_01v8_lvt  40/2      4     unit B folding share, as unit A
Mtrp, Mtrn              pfet_01v8_lvt  10/2      1     CMFB trim, 1:1 with the DDA load, 0 to 17 uA, L = 2 for
                                                       low gm at its rest current (noise)
Mpcp, Mpcn              pfet_01v8_lvt  24/0.5    4     PMOS cascodes, wide for a low Vsg at the top current,
                                                       four times the share diode cascode
Mncp, Mncn              nfet_01v8_lvt  2.5/0.5   8     NMOS cascodes, eight times the sink diode cascode
Mkap, Mkan              nfet_01v8      2.5/8     4     unit A sinks, gm/Id near 6 at the lowest setting for
                                                       noise, four times the sink diode
Mkbp, Mkbn              nfet_01v8      2.5/8     4     unit B sinks, four times their own diode
======================  =============  ========  ====  ==========================================================

The devices of cmfb_dda are listed below.

======================  =============  ========  ====  ==========================================================
Devices                 Model          W / L     mult  Reason
======================  =============  ========  ====  ==========================================================
Md1, Md3                nfet_01v8_lvt  1/0.5     2     sense devices on OUTP and OUTN, lvt for the VCM input
                                                       range
Md2, Md4                nfet_01v8_lvt  1/0.5     2     reference devices at VCM, on the CMO side
Mt1, Mt2                nfet_01v8      2/2       2     tails, two units of the IBIAS diode (10 uA)
Mla                     pfet_01v8_lvt  10/2      1     diode load of the sense side
Mlb                     pfet_01v8_lvt  10/2      1     diode load that sets CMO for the trim mirror
======================  =============  ========  ====  ==========================================================

The devices of gm_ctrl are listed below.

======================  =============  ========  ====  ==========================================================
Devices                 Model          W / L     mult  Reason
======================  =============  ========  ====  ==========================================================
Mri                     nfet_01v8_lvt  1.5/0.5   1     replica input, half of one input device, gate at VCM
Mrt                     nfet_01v8      5/2       4     replica tail, 4 of the 16 tail units
Msc                     nfet_01v8      5/2       6     share copy, half a tail plus 0.5 tail for the tuned sink
Mscc                    nfet_01v8_lvt  1/0.5     2     cascode at VCM, copies the tail drain voltage
Msdc                    pfet_01v8_lvt  24/0.5    1     share diode cascode, matches the folding node voltage
Msd                     pfet_01v8_lvt  40/2      1     share diode, a quarter of a folding share
Mkc                     nfet_01v8      5/2       2     tuned sink copy, 0.5 of the replica
Mkcc                    nfet_01v8_lvt  1/0.5     1     cascode at VCM for the tuned copy
Mkpdc                   pfet_01v8_lvt  5/0.5     1     cascode of the tuned copy diode
Mkpd                    pfet_01v8_lvt  8/2       1     PMOS diode of the tuned copy
Mkp                     pfet_01v8_lvt  8/2       1     tuned part of sink A, 1:1
Mfp                     pfet_01v8_lvt  8/2       1     floor of sink A, half of IBIAS, 10 uA at the OTA sink
Mkpc                    pfet_01v8_lvt  5/0.5     1     cascode of the sink A feed
Mkdc                    nfet_01v8_lvt  2.5/0.5   1     sink A diode cascode, same density as the OTA cascode
Mkd                     nfet_01v8      2.5/8     1     sink A diode, a quarter of an OTA sink
Mbd                     nfet_01v8      2/2       1     IBIAS diode, 5 uA
Mfn                     nfet_01v8      2/2       1     floor mirror, 1:1 with IBIAS
Mfd                     pfet_01v8_lvt  8/2       2     floor PMOS diode, two units
Mkpb                    pfet_01v8_lvt  8/2       1     tuned part of sink B, 1:1
Mkpbc                   pfet_01v8_lvt  5/0.5     1     cascode of the sink B feed
Mkdbc                   nfet_01v8_lvt  2.5/0.5   1     sink B diode cascode
Mkdb                    nfet_01v8      2.5/8     1     sink B diode, a quarter of an OTA sink
Mip                     pfet_01v8      1/0.15    1     RANGE inverter
Min                     nfet_01v8      0.5/0.15  1     RANGE inverter
Mtgtn                   nfet_01v8      0.42/1    1     unit B tail switch, carries no signal; its on resistance
                                                       slows the rise of unit B's tail gate, so SHAREB keeps up
                                                       and the output branch holds through a RANGE change
Mtgtp                   pfet_01v8      0.42/1    1     unit B tail switch, as Mtgtn
Mtoff                   nfet_01v8      1/0.15    1     holds the unit B tail off in the low range
Mka                     nfet_01v8      0.42/16   1     keeps the unit B share diode at a fraction of a uA, so
                                                       SHAREB rests near its on voltage in the low range
Mscb                    nfet_01v8      5/2       6     unit B share copy, gate on the unit B tail gate
Msccb                   nfet_01v8_lvt  1/0.5     2     cascode at VCM, as for unit A
Msdcb                   pfet_01v8_lvt  24/0.5    1     unit B share diode cascode
Msdb                    pfet_01v8_lvt  40/2      1     unit B share diode, its own, so that switching unit B
                                                       shares no charge with SHAREA
Mtgkn                   nfet_01v8      1/0.15    1     unit B sink switch, minimum size
Mtgkp                   pfet_01v8      1/0.15    1     unit B sink switch, minimum size
Mkoff                   nfet_01v8      1/0.15    1     holds the unit B sink off in the low range
MPDI, MNDI              pfet, nfet     1, 0.5    1     PD inverter, makes pdb for the pull-ups
                        _01v8          /0.15
MZOP, MZON              nfet_01v8      0.42/0.15 1     output shunts to VSS in power-down, about 1 fF each
MZIT, MZIB              nfet_01v8      0.42/0.15 1     pull ITUNE and IBIAS to VSS in power-down
MZSA, MZSB, MZCM        pfet_01v8      0.42/0.15 1     pull the share gates and CMO to VDD in power-down
======================  =============  ========  ====  ==========================================================

1.4 Layout
----------

gm_cell is drawn by layout/gm_cell.tcl in Magic from the kit's device
generators, one generator instance for every unit of every multiplier and
no fingers, so the drawn devices are exactly the schematic's. The device
table and the floorplan stand at the top of the script, and placement is
computed from them. The cell measures 83.4 um by 265.3 um (22,117 um2); the
40 um folding shares set its width. The power-down devices sit in the rows
that already carry their drain nets.

Each matched group is mirrored about its centre with a dummy at each end,
and a group over several rows rotates its order from row to row. The eight
input devices lie common-centroid about the replica input Mri, and the 64
tail units lie over four rows with one replica tail unit in each. Every row
has its own guard ring (substrate taps for NMOS, n-well taps for PMOS), and
a row of devices taller than 20 um gets an n-tap strip in every gap. Each
net runs on one metal2 track above and below each row, with metal1 straps
from the terminals and metal3 columns between rows, and every port is
labelled on its metal3 column. The cell has one VSS. The four input gate
tracks share one span with VSS between them and VCM, and each tail track
runs next to its devices with the folding nodes beyond it, so that the a and
b paths of every tail see the same coupling to the folding nodes (design
notes, note 25). The guard rings are drawn by layout/draw.tcl, which
bias_gen shares.

signoff/gm_cell.toml signs off the drawn cell: zero errors in the KLayout
deck and in Magic's full rules, an LVS match of 78 devices and 17 ports
against the plain schematic netlist, and the DC gain of the extracted cell
on bench bias (benches/gm_cell_alone.sp). The capacitance-only extraction
is what every bench of the filter simulates in all five ladder positions.
Summed from the extracted netlist that ``signoff run signoff/gm_cell.toml``
writes, it carries about 145 fF of wiring on each folding node and 50 fF on
each output, which set the folding pole that the ladder's series elements
follow (design notes, notes 19 and 31).

.. image:: gm_cell_layout.png
   :width: 140px
