# derivedladder

derivedladder is a fourth-order elliptic Gm-C low-pass channel filter for the
zero-IF baseband of a GNSS receiver, in SKY130 (sky130A) at 1.8 V. It tunes
continuously over two ranges, 4.0 to 7.5 MHz and 7.0 to 14 MHz, chosen by the
RANGE pin, from one tuning current ITUNE. The filter simulates an equally
terminated LC ladder with five identical dual-input folded-cascode Gm cells
on fixed cap_mim_m3_1 capacitors. A replica control branch in every cell
moves each input pair's tail, its folding share and the output branch
together with ITUNE, and the upper range switches only the bias of a second
input unit, so no switch sits in the signal path. Each input tail holds two
gates, one from each input of the cell, that are in phase in the passband,
which keeps IM3 low at every setting. Each grounded MIM pair returns to VSS
through a triode NMOS series element whose gate comes from a replica of the
cell's tail current, so its zero follows the cell's folding pole over the
tuning span, both ranges, the corners and temperature.

Every block is on transistors and drawn in Magic: the Gm cell, the bias
generator with the Schmitt-trigger mode inputs, and ladder_rc, the MIM pairs
of the ladder with their series elements. Each passes DRC and LVS in its
own sign-off, and their capacitance extractions are what the filter
simulates, at five corners, on 20 mismatch seeds at tt and on 10 at
ff_hot. PD powers the filter down to leakage with
the reference currents still driven. A real-number
SystemVerilog model (`rtl/derivedladder.sv`), characterised from block runs
of the same netlists, follows the transistors' cut-off within 0.7 % at
typical. The datasheet is `doc/datasheet.rst`; the open items are in
section 5 and in `signoff/pending`.

The on-chip tuning loop is built on transistors as a first cut on
schematics: a master oscillator made of two of the filter's own cells on
the ladder's capacitor unit (tune_osc), a comparator (tune_cmp), a current
DAC into ITUNE (tune_dac), the master's copies in bias_gen, and the
synthesisable search logic `rtl/tune_ctrl.sv`. The loop bench runs the
logic's last decisions through d_cosim (Icarus) with the tuner on
transistors and locks all four range ends at every corner. The tuner's
blocks are not yet drawn; its flow, calibration on the model, power rows
and datasheet section are the next step.

## 1. Block diagram

Each Gm cell forms gm (a + b) from its two differential inputs a and b; a
minus sign below is a pair of crossed wires. The ladder states V1, I2, V3
and I4 are each held on a grounded MIM pair whose bottom plate returns to
VSS through a triode series element; C2 is the floating MIM pair between V1
and V3.

```
           +--------(-V1)---------+
           |    +--------(-I2)----|-----------+
           v b  v b               |           |
  IN --a-> G1   G2 <-a-- IN       |           |
           |    |                 |           |
           +-+--+                 |           |
             v                    |           |
             V1 ------------------+-a-> G3 -> I2 -a-> G4 -> V3 -a-> G5 -> I4 = OUT
                                        ^ b           ^ b    |      ^ b    |
                                        +----(-V3)----|------+      |      |
                                                      +----(-I4)----|------+
                                                                    +-(-I4)+

  V1: C1    I2: L2    V3: C3    I4: L4 and the 1 pF ADC load    C2: floating pair between V1 and V3
  INP, INN --> two 94 kohm res_high_po arms and a 2 pF MIM --> vcmi, the VCM pin of every cell
  IREF, ITUNE --> bias_gen --> ITUNE1..5, IBIAS1..5 (one each per cell), VBPC, VBNC, VCM (0.6 VDD)
  IREF, ITUNE, RANGE --> bias_gen --> ISE (ITUNE/4, twice in the high range, plus 2.5 uA) --> replica diode in ladder_rc
  RANGE, PD --> Schmitt triggers in bias_gen --> RANGE and PD of every cell
  ladder_rc: the MIM pairs, each bottom plate on a triode NMOS to VSS with its gate on the replica,
             the floating pair and the common-mode sense
```

The tuned filter, `derivedladder_tuned`, adds the tuning loop's analog
blocks around the filter; the logic, `tune_ctrl`, runs on the reference
clock outside it.

```
  IREF --> bias_gen --GIB, VBPC--> tune_dac <-- T14..T0, B6..B0, DAC_EN <-- tune_ctrl
                                      |                                       ^  ^
                                      +--> ITUNE --> bias_gen --> ITUNE1..5, IBIAS1..5 --> filter
                                                         |
                                                         +--> ITUNE6, ITUNE7, IBIAS6, IBIAS7 (OSC_EN) --> tune_osc
                                                         +--> IBIAS8 (OSC_EN) --> tune_cmp
  tune_osc: two gm_cells as lossless integrators on C0 pairs, fixed loss, negative conductance
            trimmed by an amplitude loop --> OSCP, OSCN, AMP_OK -------------------------+--> AMP_OK
  tune_cmp: preamplifier and latch with hysteresis --> MCLK -----------------------------+--> MCLK
  tune_ctrl: counts MCLK over a window of CLK cycles, searches CODE until the count meets TARGET,
             then holds CODE with LOCKED high and the master off
```

The capacitors and series elements of each node are listed below. Each
element's resistance is read from the model's characterisation at tt (model
bench), per side, at the lowest and the highest setting.

| Node | State | Cells that drive it | Capacitor per side | Series element per side |
|---|---|---|---|---|
| 1 | V1 | G1, G2 (CMO and CMC of both tied into one loop) | C1 = 1.099: 3.96 pF | nfet_01v8 49.52/0.5, 365 to 119 ohm |
| 2 | I2 | G3 | L2 = 1.219: 4.39 pF | nfet_01v8 54.88/0.5, 326 to 106 ohm |
| 3 | V3 | G4 | C3 = 1.417: 5.10 pF | nfet_01v8 63.84/0.5, 280 to 91 ohm |
| 4 | I4 = OUT | G5 | L4 = 1.297: 3.67 pF MIM + 1 pF load | nfet_01v8 36.08/0.5, 514 to 167 ohm |
| 1 to 3 | | | C2 = 0.2304: 0.83 pF floating | none |

Every grounded pair is 2 x C0 x coefficient per side with C0 = 1.8 pF. Each
element's width scales with its capacitor, so every node's zero sits at the
same time constant, and the replica (nfet_01v8 1/0.5, on ISE) sets that time
constant to the drawn cell's folding pole at every setting.

Each Gm cell (`gm_cell`) holds the transconductor `gm_ota` (NMOS lvt input
pairs, two units per input, PMOS folding shares and CMFB trim, PMOS and NMOS
cascodes, NMOS sinks), the CMFB amplifier `cmfb_dda` and the control branch
`gm_ctrl` (replica half circuit, share and sink mirrors, RANGE switches of
unit B). Its ports, in subcircuit order, are INAP INAN INBP INBN OUTP OUTN
CMO CMC ITUNE IBIAS RANGE VCM VBPC VBNC VDD VSS. The cell, its ports and
every device size with its reason are in `doc/gm_cell.rst`; the bias
generator is in `doc/bias_gen.rst`; the ladder prototype is in
`ladder/README.rst`.

The layout pictures in section 3 are made by `make layout-png`,
`make layout-png-bias_gen` and `make layout-png-ladder_rc` from the GDS
that `make layout` draws.

## 2. Ports

The filter is the SPICE subcircuit `derivedladder` in `spice/derivedladder.spice`.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | differential input from 2 kohm differential, common mode at VCM (VCM -75 mV to +100 mV at the top setting of the slow corners, +-100 mV elsewhere) |
| OUTP, OUTN | output | differential output, loaded by 1 pF per side |
| ITUNE | input | tuning current into the filter, 5.5 to 50 uA for the full span of both ranges |
| IREF | input | 10 uA bias current into the filter |
| RANGE | input | CMOS level through a Schmitt trigger; 0 selects 4.0 to 7.5 MHz, 1 selects 7.0 to 14 MHz |
| PD | input | CMOS level through a Schmitt trigger; 1 powers the filter down, with IREF and ITUNE shunted to VSS and every node pulled to VSS |
| VCM | output | common-mode reference for the source stage, 0.6 VDD |
| VDD, VSS | supply | 1.62 to 1.98 V |

The filter with its tuning loop's analog blocks is the subcircuit
`derivedladder_tuned` in `spice/derivedladder_tuned.spice`. It has the
filter's ports and the logic-level ports below, which the tuning logic
(`rtl/tune_ctrl.sv`) drives and reads. With DAC_EN and OSC_EN low the DAC
and the master draw nothing and ITUNE takes an external current, as in
`derivedladder`.

| Port | Direction | Function |
|---|---|---|
| T14 .. T0 | input | DAC thermometer lines, T[k] = (CODE[10:7] > k) |
| B6 .. B0 | input | DAC binary lines, CODE[6:0] |
| DAC_EN | input | 1 turns the DAC on; its output sources ITUNE into the filter |
| OSC_EN | input | 1 runs the master, its comparator and bias_gen's master copies |
| MCLK | output | master clock from the comparator, f_osc = Gm / (2 pi C) |
| AMP_OK | output | 1 while the master's amplitude is inside its 20 to 25 mV window |

The tuning logic counts MCLK over a window of reference cycles and searches
the DAC code until the count meets TARGET. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| CLK | input | reference clock, 16.368 MHz |
| RSTN | input | asynchronous reset, active low; leaves OSC_EN and DAC_EN low |
| EN | input | 1 tunes the filter; 0 leaves ITUNE to an external current |
| RANGE | input | the filter's range; a change restarts the search |
| PD | input | freezes the search and the code; DAC and master off while high |
| TARGET[11:0] | input | master cycles over the full window of 2048 CLK cycles |
| MCLK, AMP_OK | input | from derivedladder_tuned |
| CODE[10:0], DAC_T[14:0], DAC_B[6:0] | output | the DAC code, binary and as the DAC's lines |
| DAC_EN, OSC_EN | output | to derivedladder_tuned |
| LOCKED | output | 1 once the count is within max(2, one code step's change) of TARGET |
| FAULT | output | 1 for a target out of reach, a stopped master or a stopped CLK |

The count is taken over a window of 2048 CLK cycles, so the locked cut-off
is fc = k x TARGET x f_ref / 2048, with k = fc / f_osc the ratio of the
filter's cut-off to the master's frequency at the same ITUNE. k is measured
at tt at each range end by the loop bench (`benches/loop_k.tab`, written by
`make loop-k`) and interpolated linearly in fc between them within a range.
A cut-off is chosen by TARGET = round(2048 x fc / (k x f_ref)); one count
is 0.22 % at 4.0 MHz and 0.06 % at 14 MHz.

The k table below is `benches/loop_k.tab`, from the loop bench at tt
(`signoff sim`, extracted filter blocks with the master, comparator and DAC
on their schematics, run on 441d836 on 2026-12-24); TARGET is for
the full window of 2048 CLK cycles. Over the five corners k moved by at most
0.74 % from these values at the range ends (loop bench, same run).

| Range end | RANGE | fc (MHz) | k at tt | TARGET | one count |
|---|---|---|---|---|---|
| lo min | 0 | 4.0 | 1.1066 | 452 | 0.221 % |
| lo max | 0 | 7.5 | 1.1113 | 844 | 0.118 % |
| hi min | 1 | 7.0 | 1.1152 | 785 | 0.127 % |
| hi max | 1 | 14.0 | 1.1200 | 1564 | 0.064 % |

## 3. Results

The datasheet, `doc/datasheet.rst`, holds the same rows with the tuning
law, the response, noise and linearity plots and the model's records.

The tables below give the worst value of each row over the five corners
(tt 1.80 V 27 C; ss_hot 1.62 V 85 C; ss_cold 1.62 V -20 C; ff_cold 1.98 V
-20 C; ff_hot 1.62 V 85 C; resistors and capacitors at their high corner
with ss and low with ff) or over the mismatch seeds named (20 at tt, 10 at
ff_hot). Every figure in this section is from one run of `.ci/run` on a
clean clone of 5615bd5 (2026-12-24), which runs
`signoff run signoff/derivedladder.toml` and the three drawn blocks'
configurations. Every leaf block is simulated from its Magic
extraction (capacitance only): gm_cell in all five ladder positions,
bias_gen and ladder_rc. Only the wires of the level above, in
`spice/derivedladder.spice`, carry estimated loads. The view column says
"extracted" for that. The tuning endpoints are ITUNE = 5.5 uA and 50 uA in
both ranges. The model rows come from the model bench of the same run,
which signoff holds at tt only.

Rows of the specification:

| Row | Bench | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|---|
| cut-off, low range, lowest ITUNE | ac | at most 4.0 MHz | 3.14 MHz | ff_cold | extracted | met |
| cut-off, low range, highest ITUNE | ac | at least 7.5 MHz | 9.07 MHz | ss_hot | extracted | met |
| cut-off, high range, lowest ITUNE | ac | at most 7.0 MHz | 6.29 MHz | ff_cold | extracted | met |
| cut-off, high range, highest ITUNE | ac | at least 14 MHz | 17.8 MHz | ss_hot | extracted | met |
| ITUNE span, each range | ac | at most 12 | 9.09 | all | extracted | met |
| passband ripple, four settings | ac | at most 2 dB | 1.14 dB | ff_hot, highest setting | extracted | met |
| attenuation beyond 1.6 fc, four settings | ac | at least 30 dB | 36.5 dB | ss_hot, highest setting | extracted | met |
| ripple with mismatch, lowest / highest setting | ac | at most 2 dB | 0.85 / 1.08 dB | 20 seeds, tt | extracted | met |
| attenuation with mismatch, lowest / highest setting | ac | at least 30 dB | 36.4 / 36.4 dB | 20 seeds, tt | extracted | met |
| input noise, lowest setting | noise | at most 250 uV rms | 186 uV | ff_hot | extracted | met (stretch 180 uV missed) |
| input noise, highest setting | noise | at most 250 uV rms | 163 uV | ff_hot | extracted | met (stretch 180 uV met) |
| IM3, 5 and 6 MHz, 50 mV peak tones | im3 | at most -36 dBc | -49.4 dBc | ff_cold, 14 MHz setting | extracted | met (stretch -42 dBc met) |
| CM loop phase margin, lowest / highest setting | cell | at least 55 deg | 85.7 / 86.3 deg | ff_cold | extracted | met |
| cell DC gain, lowest / highest setting | cell | at least 40 dB | 44.1 / 44.2 dB | ff_hot | extracted | met |
| supply current, highest setting | supply | at most 3.0 mA | 2.19 mA | tt | extracted | met |
| function: reject / pass, typical | func | at least 30 dB / -6 dB | 53.6 / -0.45 dB | tt | extracted | met |
| function: reject / pass, all corners | func | at least 30 dB / -6 dB | 50.5 / -0.65 dB | ff_cold / ss_hot | extracted | met |
| start-up from the supply ramp | startup | at most 20 us | 2.79 us | ss_hot | extracted | met |
| model cut-off against transistors, lo_min / lo_max / hi_min / hi_max | model | at most 3 % | 0.20 / 0.62 / 0.24 / 0.65 % | tt | model against extracted | met |

The project's own rows keep the runs that the design review asked for
(`doc/design_review.rst`), the series element's rows and the power-down and
mode-input runs:

| Row | Bench | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|---|
| integrator excess phase on the unit load, low range, lowest / highest ITUNE (signed; negative is a lead) | integ | within 0.7 deg | -0.30 / 0.32 deg | ss_hot / ff_cold | extracted | met |
| integrator excess phase on the unit load, high range, lowest / highest ITUNE | integ | within 0.7 deg | 0.22 / -0.45 deg | ff_cold / ss_hot | extracted | met |
| series element below saturation, source CM 75 mV low and 100 mV high, lowest and highest setting | accm | at least 50 mV | 99.8 mV | ff_cold | extracted | met |
| ripple with mismatch at ff_hot, lo_min / lo_max / hi_min / hi_max | ac | at most 2 dB | 0.66 / 1.02 / 0.87 / 1.21 dB | 10 seeds, ff_hot | extracted | met (goal 1.5 dB met) |
| attenuation with mismatch at ff_hot, lo_max / hi_min | ac | at least 30 dB | 37.0 / 36.8 dB | 10 seeds, ff_hot | extracted | met (goal 35 dB met) |
| cut-off shift, source common mode +-20 mV, highest setting | accm | at most 5 % | 0.17 % | ff_hot | extracted | met |
| cut-off shift, source common mode +-50 mV, lowest / highest setting | accm | at most 3 % | 0.54 / 0.50 % | ff_cold / ff_hot | extracted | met |
| ripple, source common mode +-50 mV, lowest / highest setting | accm | at most 2 dB | 0.70 / 1.16 dB | ff_cold / ff_hot | extracted | met |
| branch current departure from the mean of the five cells | branch | at most 10 % | 5.3 % | 20 seeds, tt | extracted | met |
| saturation margin of tails and replica, highest setting | cell | at least 50 mV | 78 mV | ff_cold | extracted | met |
| integrator excess phase at the highest cut-off, cell bench rig | cell | at most 1.4 deg | 0.38 deg (-0.47 at ss_hot) | ff_cold | extracted | met |
| release from either latched DC state | latch | at most 20 us | 5.4 us | ss_cold, node 2 low, source CM 50 mV low | extracted | met |
| output CM step, RANGE low to high | func | at most 50 mV | 40.5 mV | ss_hot | extracted | met |
| in-phase rejection of a and b, up to 40 MHz | cell | at least 40 dB | 67.3 dB | ss_hot | extracted | met |
| in-phase rejection of a and b, whole sweep to 1 GHz | cell | at least 40 dB | 51.1 dB | tt | extracted | met |
| tail saturation margin over the two tones, 14 MHz setting | im3 | at least 0 mV | 117 mV | ss_hot | extracted | met |
| folding cascode current, two tones and a 100 mV 40 MHz blocker, 14 MHz setting | im3 | at least 33 % of rest | 47.6 % | ss_cold | extracted | met |
| folding cascode current in the func run (RANGE low to high), before the RANGE edge and from 1 us after it | func | at least 33 % of rest | 48.7 % | ss_cold | extracted | met |
| folding cascode current in the whole func run (RANGE low to high), RANGE edge included | func | at least 33 % of rest | 48.0 % | ss_cold | extracted | met |
| supply current with PD high, IREF and ITUNE driven, tt | pd | at most 1 uA | 0.042 uA | tt | extracted | met |
| supply current with PD high, IREF and ITUNE driven, every corner | pd | at most 5 uA | 1.24 uA | ff_hot | extracted | met |
| wake-up from PD, from the working state and both latched states | pd | at most 5 us | 3.0 us | ss_cold | extracted | met |
| start-up with RANGE held at mid-supply: settling / 1 MHz gain | rangemid | at most 20 us / at least -2 dB | 3.0 us / -0.24 dB | ss_cold / ff_hot | extracted | met |
| start-up in the high range with ITUNE at 64 uA: settling / 1 MHz gain | itune64 | at most 20 us / at least -2 dB | 3.01 us / -0.33 dB | ss_hot / ff_hot | extracted | met |
| model's highest cut-off, low range (10 % reach left at ss_hot) | model | at least 10.6 MHz | 11.60 MHz | tt | model | met |
| model's highest cut-off, high range (10 % reach left at ss_hot) | model | at least 19.8 MHz | 22.85 MHz | tt | model | met |

With RANGE switched from high to low, the output common mode moves by more
than 50 mV. The func bench switches RANGE upward only.

The plan's goals of 1.5 dB ripple and 35 dB attenuation are printed as
stretch rows at every corner and over both mismatch runs, and every one is
met: the largest ripple is 1.21 dB (ff_hot, highest setting, 10 seeds) and
the least attenuation 36.4 dB (tt, highest setting, 20 seeds).

The series element replaced the fixed poly resistors. With them the
excess phase ran from -1.56 to +1.15 deg at the highest setting alone, the
worst ripple was 1.77 dB (ff_hot, high range lowest ITUNE) and the least
attenuation 34.2 dB. The slowest latch release, 18.3 us at ss_cold with
those resistors, is 5.4 us now that the five IBIAS copies carry 5.5 uA
(design notes, note 32). In this run signoff noted one operating point of
the branch bench, which has no latch, that converged only through ngspice's
transient fallback; the loop bench checks its own logs and used none
(design notes, note 33).

Each drawn block signs off on its own: gm_cell, bias_gen and ladder_rc
each ended in SIGNOFF PASS in this run, and the filter's configuration in
SIGNOFF OPEN, with 143 of its 144 rows met and the one row of
`signoff/pending` (osc_off) missed. Each block's own rows and planted fault
are listed below.

| Block | Size | Own row | Worst | Planted fault | Caught by |
|---|---|---|---|---|---|
| gm_cell | 83.4 um x 265.2 um (0.0221 mm2), five in the filter, two in the master | DC gain on bench bias, highest setting, at least 40 dB | 44.3 dB (ff_hot) | guard rings without contacts (ring_without_mcon) | LVS |
| bias_gen | 154.2 um x 331.0 um (0.0511 mm2), with the master's copies | ITUNE copy error, at most 3.5 %; the master's copies against the filter's, at most 0.5 % | 3.06 % (ff_hot, 5.5 uA); 0.0003 % (ff_hot) | ITUNE/4 reference at half width (itune_copy_halved) | its own row |
| ladder_rc | 298.5 um x 168.3 um (0.0502 mm2) | capacitance ratio of each pair to C1 against the prototype, at most 1 % | 0.57 % (ff_cold) | a C1 unit's top-plate via left out (c1p_unit_without_via4) | LVS |

Every block is clean in the KLayout deck and in Magic's full rules and
matches its schematic in netgen. The filter's configuration plants seven
faults, and all were caught: unit B's range select inverted (by fc_hi_max),
the CMFB sense swapped (by cm_pm_hi_max), bias_gen's ITUNE/4 reference
drawn at half width (by the model's reach, model_reach_hi), the VCM
divider's power-down switch tied on (by pd_idd_tt), the series-element
bias's range switch driven from the wrong sense (by integ_phase_hi_max),
the search's comparison inverted in tune_ctrl (by logic_range_end_fail)
and the master's node-B balance capacitors drawn as whole MIM units (by
osc_freq_hi_min, 4.67 to 4.78 % against 1 %). The filter's leaf blocks
together take 0.212 mm2; the filter and tuner have not been assembled and
drawn as a whole.

The tuning loop's rows, from the same run, are below. The master, the
comparator and the DAC are on their schematics (netlists with estimated
wire loads), with the extracted gm_cell, bias_gen and ladder_rc; the
logic runs in Icarus, through d_cosim in the loop bench. The logic rows
run once, with the laws of `tb/laws`.

| Row | Bench | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|---|
| locked cut-off against the target, lo_min / lo_max / hi_min / hi_max | loop | at most 5 % (goal 2 %) | 0.31 / 0.41 / 0.85 / 0.81 % | ff_cold / ff_hot / ff_hot / ss_hot | schematic tuner, extracted filter blocks | met (goal met) |
| master amplitude over the last count window, four range ends | loop | 20 to 25 mV | 21.94 to 22.67 mV | ff_cold, ss_hot | schematic tuner, extracted filter blocks | met |
| master f_osc against Gm / (2 pi C) at the final current, four range ends | loop | at most 1 % | 0.58 % | ff_cold, hi_min | schematic tuner, extracted filter blocks | met |
| master amplitude, four range ends, 5 to 7 us | osc | 20 to 25 mV | 21.73 to 22.41 mV | ff_hot, ff_cold | schematic master, extracted cells | met |
| master f_osc against Gm / (2 pi C), four range ends | osc | at most 1 % | 0.67 % | ss_cold, lo_min | schematic master, extracted cells | met |
| AMP_OK low over 5 to 7 us | osc | 0 us | 0 us | all | schematic master, extracted cells | met |
| start from EN, 4 uA / 47 uA | oscstart | at most 10 us | 1.81 / 2.90 us | ss_hot / ss_cold | schematic master, extracted cells | met |
| start from outputs forced 0.3 V apart, 4 uA / 47 uA | oscstart | at most 10 us | 9.62 / 5.94 us | ss_cold | schematic master, extracted cells | met |
| lowest AMP_OK over the last microsecond of the four starts | oscstart | at least 90 % | 99.84 % | ss_cold | schematic master, extracted cells | met |
| master supply current with EN low | oscstart | at most 100 nA | 636 nA | ff_hot | schematic master, extracted cells | missed (pending) |
| amplitude over the count window after ITUNE 2:1 down / 1.5:1 up | oscstep | 20 to 25 mV | 21.69 to 23.22 / 21.31 to 22.14 mV | ss_cold, ss_hot | schematic master, extracted cells | met |
| f_osc over the count window after the step down / up | oscstep | at most 1 % | 0.25 / 0.21 % | ff_hot / ff_cold | schematic master, extracted cells | met |
| DAC full scale, nominal / with mismatch | dac | at most 48 uA | 47.20 / 47.75 uA | ff_hot / tt seed 2 | schematic | met |
| DAC floor at code 0 | dac | at most 6.0 uA | 4.02 uA | ff_hot | schematic | met |
| DAC largest step from 5 uA up, nominal / with mismatch | dac | at most 0.7 % | 0.42 / 0.50 % | ff_hot / tt seed 4 | schematic | met |
| DAC smallest step, nominal / with mismatch | dac | at least 0 LSB | 0.97 / 0.71 LSB | ss_cold / tt seed 3 | schematic | met |
| DAC output current, output moved 0.5 to 1.0 V | dac | at most 0.2 % | 0.094 % | ff_cold | schematic | met |
| DAC output and supply current with EN low | dac | at most 10 nA | 0.48 / 0.68 nA | ss_hot / ff_hot | schematic | met |
| comparator hysteresis | cmp | 0.3 to 5 mV | 2.40 to 3.26 mV | ff_hot | schematic | met |
| MCLK duty cycle, edges per cycle, 4 and 26 MHz | cmp | 40 to 60 %, one edge each way | 48.5 %, 1 | ss_hot | schematic | met |
| MCLK rise / fall into an inv_1 | cmp | at most 1 ns | 0.092 / 0.064 ns | ss_hot | schematic | met |
| comparator supply current / with EN low | cmp | at most 100 uA / 10 nA | 45.7 uA / 0.12 nA | ff_cold / ff_hot | schematic | met |
| sweep at the tt / ss_hot law: searches, FAULT inside the reach, LOCKED outside the window, failed checks | logic_sweep | at least 3000 / 2300 searches, no failure | 3141 / 2454 searches, 0 failures | laws | RTL in Icarus | met |
| longest calibration from reset, sweep / cases | logic | at most 32 768 cycles | 17 262 / 29 835 cycles | ss_hot law / cases | RTL in Icarus | met |
| range ends, RANGE / TARGET / EN changes, PD pulses, unreachable targets, MCLK stopped, CLK stopped, retry | logic_cases | no failure | 0 failures | both laws | RTL in Icarus | met |
| MCLK cycles from CLK stopping to OSC_EN low | logic_cases | at most 256 | 130 | both laws | RTL in Icarus | met |
| outputs unknown after reset / off their reset value during reset, in 1 017 540 samples | logic_reset | none | 0 / 0 | | RTL in Icarus | met |

The loop bench locked all four range-end targets at every corner, each
within one code of its preset (LOCKED 22.7 to 45.0 us into the transient),
and the time reversals that d_cosim printed more than 0.1 us before a
run's end were one or two in the high range's top target at every corner
and one in its lowest at ff_cold (the wrapper takes each input crossing
once; design notes, note 36). Over the corners k
spans 1.1050 to 1.1250; the master's own error against its target is at
most 0.53 % (ff_hot, hi_min) and the change of k from the tt table at most
0.74 % (ss_hot, hi_max), which is the split of design review case 14.

![gm_cell layout](doc/gm_cell_layout.png) ![bias_gen layout](doc/bias_gen_layout.png)

![ladder_rc layout](doc/ladder_rc_layout.png)

## 4. Runs outside CI

These runs were made once with `signoff sim`, some on temporary
configurations that add corners or benches whose decks are not kept, and
some by the make targets named. Their figures are in `doc/design_notes.rst`
and `doc/datasheet.rst`.

| Runs | View | Note | Outcome |
|---|---|---|---|
| integ and ac benches at the four crossings of note 14 | extracted, every block | 31 | excess phase -0.52 to +0.47 deg, ripple at most 1.21 dB, attenuation at least 36.5 dB, every cut-off row met |
| the series resistance that zeroes the integrator's excess phase, then three trials of a triode element on a bench copy of the unit rig, five corners | extracted gm_cell and bias_gen, ideal resistor and replica current | 31 | needed resistance 94 to 419 ohm over settings and corners; with a 2 uA floor the element held -0.36 to +0.48 deg |
| the latch bench's slow start traced by view and circuit, with ideal offsets, then with the IBIAS copies at 5.5 uA at five corners | extracted and schematic, poly resistors | 32 | the power-down change and the drawn bias_gen set the release; 5.44 us at ss_cold with 5.5 uA |
| operating points of the ac, noise, accm and im3 benches traced with the fallback off, then with the common-mode guide | extracted, poly resistors | 33 | no transient fallback with the guide; runs that had used it move by up to 0.07 % in cut-off |
| every bench with a row at four crossings of the specification's ranges (ss and ff, 1.62 and 1.98 V, -20 and 85 C, high and low R and C), `make crossings` | extracted, every block | 30 | every row met, power-down and mode rows included; noise at the lowest setting 188 uV at ss 1.62 V 85 C low R and C (stretch 180 missed); mismatch rows and the model not run there |
| first crossing runs: every bench at four crossings of the specification's ranges (ss and ff, 1.62 and 1.98 V, -20 and 85 C, high and low R and C) | schematic gm_cell, lead resistors 0.28 ns | 14 | every row met; noise at the lowest setting 195 uV at ss 1.62 V 85 C low R and C (stretch 180 missed); at that crossing the source common mode 100 mV low loses the filter (printed, no row) |
| bias_gen's own deck at the four crossings | schematic | 14 | ITUNE copy error at most 1.15 % from 20 uA up; least cascode room 84 mV |
| bad inputs held for 6 us from the working state: ITUNE at zero and at 100 uA, IREF open, RANGE at half the supply, the source common mode at either rail, 500 mV tones at 1 and 40 MHz, at tt, ss_cold and ff_hot (`make badinputs`) | extracted, every block | 29 | the filter recovers from every case in at most 3.7 us; ITUNE at 100 uA latches the ladder at ss_cold while it lasts |
| first bad-input runs: ITUNE at zero and at 100 uA, IREF open, RANGE at 0.9 V, at tt, ss_cold and ff_hot, from a settled start and from power-up | schematic gm_cell, lead resistors 0.28 ns | 14 | ITUNE at zero holds the outputs at VCM with no signal; 100 uA latches the ladder at ss_cold in the high range; IREF open floats the outputs; RANGE at 0.9 V latches at ff_hot. Each latched state releases once the inputs are valid (latch bench) |
| noise bench with the source common mode at VCM +-50 mV, ff_hot, before unit B's tail switches were resized (they carry no signal) | extracted gm_cell | review case 10 | lowest setting 191.2 / 191.6 uV rms, highest 160.4 / 158.8 uV rms (191.2 and 159.4 at VCM) |
| model bench at ss_hot, ss_cold, ff_cold and ff_hot, every block extracted, poly series resistors | model against extracted, every block | 27 | cut-off error at most 0.32 % (ff_cold, high range lowest setting) |
| first model bench run at ss_hot, ss_cold, ff_cold and ff_hot | model against extracted gm_cell | 22, before bias_gen and ladder_rc were drawn | cut-off error at most 0.32 % (ss_cold, highest setting) |
| model bench on a copy with the ITUNE/4 reference at half width, tt | model against extracted gm_cell | 22 | model's highest cut-off 15.44 MHz, transistors' 15.43 MHz; both reach rows fail |
| `make datasheet`: ac and noise benches, tuning bench at tt, ss_hot and ff_cold | extracted, every block, series elements | datasheet, sections 5 to 7 | the tuning law and the plots of the datasheet |
| `make model-im3`: IM3 over both tuning ranges and a 64 us two-tone record, typical characterisation of every extracted block | model | datasheet, section 13.5 | -54.0 dBc at the model's 14 MHz setting (transistors -54.2 dBc); -46.5 dBc or better with tones scaled to the cut-off; the 5 and 6 MHz points with the 6 MHz tone above the passband are drawn apart |
| osc, oscstart and oscstep benches at the five corners for each change to the master's amplitude loop and reset (`signoff sim`) | master on its schematic, extracted gm_cell and bias_gen | 35 | last change (the wind-up filter's sink at 1 uA): every osc, oscstep and start row met; starts from OSC_EN in 1.45 to 2.90 us, from outputs forced apart in 1.31 to 9.62 us; the EN-low current at ff_hot open (section 5) |
| hand copies of the oscstart deck, forced-apart 4 uA start only, at ff_cold and ss_cold, with the amplitude loop's nodes saved, for each trial of the wind-up filter | master on its schematic, extracted gm_cell and bias_gen | 35 | the reset firing while the envelope passed through the window made the ff_cold cycle; with a 1 uA filter sink both corners settle |
| `signoff run signoff/derivedladder.toml` alone on a clone of ce5ced4, timed | as CI | 36 | 18 577 CPU s for rows and faults, 3123 s of wall time (with other runs on the machine) |
| loop bench at the five corners with the k table at the prototype's 1.0882, before `make loop-k` (`signoff sim`) | tuner on schematics, extracted filter blocks, logic in Icarus | 36 | all four targets locked at every corner; k 1.1051 to 1.1254; master within 0.42 % of its target |
| a copy of the loop bench's deck at ff_hot, top target, with a wrapper that prints the logic's counts and clock edges | as the loop bench | 36 | 191 and 195 counts against 202 MCLK edges, from 28 doubled CLK edges in 23 us; with the wrapper's 10 ns hold-off no edge closer than 50 ns |

## 5. Open items

`signoff/pending` holds one row: the master leaks 636 nA with EN low at
ff_hot against its own 100 nA row; 340 nA of it flows in the output clamps
of its two gm_cells in power-down, and at tt it draws 5.0 nA (design
notes, note 35). Every other row of the four configurations is met and
each planted fault is caught. The items below are outside the rows.

- CI takes longer than the plan's 30 minutes: 2573 s (42.9 minutes) on
  94efccb, where the filter's sign-off took 1818 s for its rows and 628 s
  for its faults, and 3775 s (62.9 minutes) on 5615bd5, with the filter's sign-off taking 2771 s for its rows and 855 s
  for its planted faults (section 6).
- The loop bench takes about 20 CPU minutes a corner against the plan's
  10 (design notes, note 36). It runs the last decisions of the search on
  a 256-cycle window from a preset code, not the full window.
- One operating point of the branch bench (mismatch seeds at tt) came from
  ngspice's transient fallback in the run on 5615bd5; it has not been
  traced.
- The plan's budget for the supply current at the highest setting is
  2.0 mA at tt; the filter draws 2.19 mA (the specification's 3.0 mA is
  met). The series-element bias and the wider IBIAS copies added 0.05 mA.
- The drawn leaf blocks of the filter take 0.212 mm2; the plan bounds the
  whole IP (filter and tuner) at 0.30 mm2 with 0.20 mm2 as its goal. The
  filter has not been assembled and drawn as a whole.
- The crossing runs, the bad-input runs and the model bench at corners
  other than tt have not been repeated with the series elements
  (section 4 lists them on the circuit with poly resistors).
- The tuner's blocks are first cuts on schematics, not drawn. The logic's
  OpenROAD flow, the whole calibration on the model with its rows, the
  match of master and filter over seeds, the tuner's supply rows, the
  model's tuner and the datasheet's tuner section are the next step
  (design review, case 16).

The design review and the run that covers each finding are in
`doc/design_review.rst`; each design failure and each attempt is in
`doc/design_notes.rst`.

## 6. Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells (plain for LVS, and with estimated wire loads and junction areas), draws the three leaf blocks, runs every bench at typical with `signoff sim` and prints the table of results |
| `make layout` | draws gm_cell, bias_gen and ladder_rc in Magic from their scripts in `layout/` into `build/layout` |
| `make check` | runs the measurement tests (`tclsh tests/all.tcl`), the ideal-ladder check (`make ladder-check`), the model lint (`make model-lint`), `signoff run` on `signoff/gm_cell.toml`, `signoff/bias_gen.toml`, `signoff/ladder_rc.toml` and `signoff/derivedladder.toml`, then the model testbench on the model bench of that run |
| `make crossings` | runs every bench that has a row at the four crossings of the corner list, into `build/crossings` |
| `make badinputs` | runs the bad-input bench at tt, ss_cold and ff_hot, into `build/badinputs` |
| `make model` | runs the model bench at tt (block runs, model in Icarus, transistor ladder) into `build/model/bench` |
| `make model-check` | after `make model`, runs the self-checking model testbench `tb/derivedladder_tb.sv` in Icarus at the four settings |
| `make model-lint` | `verilator --lint-only -Wall` on the model, its testbench and the two bench harnesses |
| `make model-im3` | the records made with the model: IM3 over both tuning ranges and a 64 us two-tone spectrum, into `build/model/im3` |
| `make logic` | runs the tuning logic's bench and reset test in Icarus (the logic_* benches of the sign-off run the same) |
| `make logic-lint`, `make logic-synth` | Verilator lint of the logic and its benches; Yosys synthesis of tune_ctrl with no latch |
| `make loop-k` | runs the loop bench at tt and writes the k table `benches/loop_k.tab` |
| `make logic-laws` | runs the loop bench at tt and ss_hot and writes the logic bench's laws in `tb/laws/` |
| `make datasheet` | runs the ac, noise and tuning benches and the model records, and draws the datasheet's plots into `doc/` (`make datasheet-plots` draws from existing runs; needs gnuplot) |
| `.ci/run` | installs the packages it uses, builds from a clean tree and runs `make check`, with an empty HOME as well |

The project needs `signoff`, the project's sign-off tool, which is installed
on the machine and is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows or parts are open,
a run ends in SIGNOFF OPEN, which lists them from `signoff/pending`.
`signoff/gm_cell.toml`, `signoff/bias_gen.toml` and `signoff/ladder_rc.toml`
sign off the drawn blocks (KLayout and Magic DRC, LVS against the plain
schematic netlist, the capacitance extraction, one row on the block alone
and a planted fault each); `signoff/derivedladder.toml` signs off the
filter with every block extracted.

On a clean clone on 8 cores, with an empty HOME, the whole of `.ci/run`
took 3775 s (62.9 minutes) on 5615bd5 on 2026-12-24: the filter's
sign-off 2771 s for its rows and 855 s for its seven planted faults, the
rest about 150 s. The same command on ce5ced4, earlier the same day, took
2137 s; the two commits differ in the master's wind-up filter and in where
the loop bench is listed in the configuration (which did not change when
it started), and the cause of the difference in time has not been traced. From the run folders' file times,
signoff runs eight bench runs at a time; each of the loop bench's five
corners runs four ngspice transients at once, so during the loop bench
about 23 processes share the 8 cores, and each loop corner took 17 to 22
minutes of wall time. The planted faults run one after another, each at
every corner of its row. Before the tuning loop, the run on 60b08fa took
1055 s (17.6 minutes).

Other tools used: ngspice 45, xschem, Magic, netgen and KLayout with the
kit's set-up, Icarus Verilog 13 and Verilator 5 for the model, tclsh 8.6
with tcllib and tcltest, gnuplot for the datasheet's plots (outside CI),
and the sky130A kit under `$PDK_ROOT`.

## 7. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | schematics and symbols of gm_ota, cmfb_dda, gm_ctrl, gm_cell, bias_gen and ladder_rc; of the tuner, tune_osc with its osc_* parts, tune_cmp, tune_dac and tune_dac_unit |
| `spice/` | the hand-written levels above the leaf blocks, `derivedladder` and the tuned filter `derivedladder_tuned` |
| `layout/` | `gm_cell.tcl`, `bias_gen.tcl` and `ladder_rc.tcl`, the Magic scripts that draw the leaf blocks from the kit's device generators |
| `benches/` | ngspice decks: ac, accm (source common mode), noise, im3, cell, integ (integrator excess phase at the range ends), supply, func, startup, branch (mismatch of the branch currents), latch (release from the latched states), pd (power-down and wake-up), rangemid (RANGE at mid-supply), itune64 (ITUNE at 64 uA), badinput (bad inputs and recovery), tuning (cut-off against ITUNE), gm_cell, bias_gen and ladder_rc alone, the ideal ladder, the bias_gen check and the model's cell characterisation, with the bench copies of sensed devices and the common-mode guide of the operating point; the model's step-response and two-tone harnesses; of the tuner, dac, cmp, osc, oscstart and oscstep, the logic's d_cosim wrapper `loop_wrap.sv` and the k table `loop_k.tab` (generated by `make loop-k`) |
| `rtl/` | the real-number model `derivedladder.sv`; the tuning logic `tune_ctrl.sv` with `tune_mclk.sv` and `tune_sync.sv` |
| `tb/` | the self-checking model testbench; the tuning logic's bench `tune_ctrl_tb.sv` with the master's laws in `tb/laws/` (generated by `scripts/tune_laws.tcl`), and its reset test `tune_ctrl_reset_tb.sv` |
| `meas/` | Tcl measurement scripts that the benches' post steps and commands run, among them the loop bench (`loop.tcl`, `loop_wave.tcl`) and the logic benches (`logic.tcl`) |
| `ladder/` | the prototype derivation and the ideal-ladder check |
| `scripts/` | netlisting, wire-load estimate, the typical run, the crossing runs, the layout pictures, the datasheet's plots, the model testbench runner, and the generators of the k table (`loop_k.tcl`) and of the logic's laws (`tune_laws.tcl`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tcltest cases, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet and its plots, design review, design notes, cell and bias generator sections, the layout picture |
