# derivedladder

derivedladder is a fourth-order elliptic Gm-C low-pass channel filter for the
zero-IF baseband of a GNSS receiver, in SKY130 (sky130A) at 1.8 V. It tunes
continuously over two ranges, 4.0 to 7.5 MHz and 7.0 to 14 MHz, chosen by the
RANGE pin, from one tuning current ITUNE. The filter simulates an equally
terminated LC ladder with five identical dual-input folded-cascode Gm cells on
fixed cap_mim_m3_1 capacitors. A replica gm control branch in every cell moves
each input pair's tail, its folding share and the output branch together with
ITUNE, and the upper range switches only the bias of a second input unit, so
no switch sits in the signal path.

This is the first transistor-level cut. Every block is on transistors and the
whole filter is judged by the project's sign-off at five corners and on 20
mismatch seeds. Nothing is drawn yet, and the real-number model is not built.
The open items are listed in section 4 and in `signoff/pending`.

## 1. Block diagram

The ladder states V1, I2, V3 and I4 are each held on a grounded MIM pair with
a poly lead resistor; C2 is the floating bridging pair between V1 and V3.

```
  IN --> G1 (a: IN,  b: IN)  --+
                               +--> V1 --> G3 (a: V1, b: -V3) --> I2 --> G4 (a: I2, b: -I4) --> V3 --> G5 (a: V3, b: -I4) --> I4 = OUT
         G2 (a: -V1, b: -I2) --+

  V1: C1    I2: L2    V3: C3    I4: L4 and the 1 pF ADC load    C2: floating pair between V1 and V3
  bias_gen: IREF, ITUNE --> ITUNE1..5, IBIAS1..5 (one each per cell), VBPC, VBNC, VCM
```

Each Gm cell (`gm_cell`) holds the transconductor `gm_ota` (NMOS lvt input
pairs, two units per input, PMOS folding shares and CMFB trim, PMOS and NMOS
cascodes, NMOS sinks), the CMFB amplifier `cmfb_dda` and the control branch
`gm_ctrl` (replica half circuit, share and sink mirrors, RANGE switches of
unit B). The cell, its ports and every device size with its reason are in
`doc/gm_cell.rst`; the bias generator is in `doc/bias_gen.rst`; the ladder
prototype is in `ladder/README.rst`.

## 2. Ports

The filter is the SPICE subcircuit `derivedladder` in `spice/derivedladder.spice`.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, common mode at VCM, driven from 2 kohm differential |
| OUTP, OUTN | output | differential output, loaded by 1 pF per side |
| ITUNE | input | tuning current into the filter, 5.5 to 50 uA for the full span of both ranges |
| IREF | input | 10 uA bias current into the filter |
| RANGE | input | CMOS level; 0 selects 4.0 to 7.5 MHz, 1 selects 7.0 to 14 MHz |
| VCM | output | common-mode reference, 0.6 VDD |
| VDD, VSS | supply | 1.62 to 1.98 V |

With ITUNE at zero only the sink floor runs. At tt the outputs then rest
within 1 mV of VCM and the filter draws 0.29 mA (one operating-point run by
hand, not part of CI). With IREF missing every current stops and the outputs
may float; that case has not been simulated.

## 3. Results

The table below gives the worst value of each locked row over the five
corners (tt 1.80 V 27 C; ss_hot 1.62 V 85 C; ss_cold 1.62 V -20 C; ff_cold
1.98 V -20 C; ff_hot 1.62 V 85 C) or over 20 mismatch seeds at tt, from one
run of `signoff run signoff/derivedladder.toml`. Every figure is from the
schematic view, simulated with junction areas and estimated wire loads; none
is from a model or an extracted layout yet. The tuning endpoints are
ITUNE = 5.5 uA and 50 uA in both ranges.

| Row | Bench | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| cut-off, low range, lowest ITUNE | ac | at most 4.0 MHz | 3.25 MHz | ff_cold | met |
| cut-off, low range, highest ITUNE | ac | at least 7.5 MHz | 9.45 MHz | ss_hot | met |
| cut-off, high range, lowest ITUNE | ac | at most 7.0 MHz | 6.51 MHz | ff_cold | met |
| cut-off, high range, highest ITUNE | ac | at least 14 MHz | 18.6 MHz | ss_hot | met |
| ITUNE span, each range | ac | at most 12 | 9.09 | all | met |
| passband ripple, four settings | ac | at most 2 dB | 1.26 dB | ff_hot | met |
| attenuation beyond 1.6 fc, four settings | ac | at least 30 dB | 36.2 dB | ss_cold | met |
| ripple with mismatch (lo_min, hi_max) | ac | at most 2 dB | 0.93 dB | 20 seeds | met |
| attenuation with mismatch (lo_min, hi_max) | ac | at least 30 dB | 36.8 dB | 20 seeds | met |
| input noise, lowest setting | noise | at most 250 uV | 243 uV | ff_hot | met (stretch 180 uV missed) |
| input noise, highest setting | noise | at most 250 uV | 177 uV | ff_hot | met (stretch 180 uV met too) |
| IM3, 5 and 6 MHz, 50 mV tones | im3 | at most -36 dBc | -23.7 dBc | ff_cold, 14 MHz setting | open |
| CM loop phase margin, lowest / highest setting | cell | at least 55 deg | 87.7 / 89.8 deg | ff_hot / ff_cold | met |
| cell DC gain, lowest / highest setting | cell | at least 40 dB | 40.4 / 42.6 dB | ff_hot | met |
| supply current, highest setting | supply | at most 3.0 mA | 2.47 mA | tt | met |
| function: reject, typical | func | at least 30 dB | 54.4 dB | tt | met |
| function: pass, typical | func | at least -6 dB | -1.16 dB | tt | met |
| function: reject, all corners | func | at least 30 dB | 51.0 dB | ff_cold | met |
| function: pass, all corners | func | at least -6 dB | -1.31 dB | ss_cold | met |
| start-up from the supply ramp | startup | at most 20 us | 2.0 us | all | met |
| model cut-off against transistors | model | at most 3 % | not built | | open |

The project's own rows keep the runs that the design review asked for.

| Row | Bench | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| cut-off shift, source common mode +-20 mV | ac | at most 5 % | 0.005 % | ss_cold | met |
| branch current departure from the mean of the cells | ac | at most 10 % | 5.5 % | 20 seeds | met |
| saturation margin of tails and replica, highest setting | cell | at least 50 mV | 75 mV | ff_cold | met |
| integrator excess phase at the highest cut-off | cell | at most 1.4 deg | 0.82 deg | ff_hot | met |
| output CM step through the RANGE change | func | at most 50 mV | 38 mV | ff_hot | met |
| in-phase rejection of a and b, both settings | cell | at least 40 dB | 120 dB (cap) | all | met |
| tail saturation margin over the two tones, 14 MHz setting | im3 | at least 0 mV | 122 mV | ss_hot | met |
| folding cascode current, two tones and a 40 MHz blocker | im3 | at least 33 % of rest | 58.7 % | ff_cold | met |
| folding cascode current through the RANGE change | func | at least 33 % of rest | 10.8 % | ff_cold | open |

The last four rows were run bench by bench with `signoff sim` at the five
corners, after the in-phase input pairing, and not yet in a whole run. A
matched cell cancels the in-phase drive to the solver's rounding, so that
figure is capped at 120 dB. It catches a cell whose b input is wired with
the wrong sign (-6 dB), not device mismatch.

At the top setting IM3 is -41.7 dBc at tt; the open figure is at the tuning
current that gives a 14 MHz cut-off, where the input pairs run in moderate
inversion (see `doc/design_notes.rst`, note 9).

## 4. Open items

Every open item has a row in `signoff/pending` with its reason, which CI
prints. In short:

- IM3 at the 14 MHz setting misses -36 dBc at every corner (best attempt
  kept, four attempts recorded in `doc/design_notes.rst`).
- The folding cascode current of a node-1 cell falls to 11 to 30 % of its
  rest 3 ns after the RANGE edge at every corner, under the 33 % row. At tt
  the edge alone, with no input, takes it to 31 %.
- A second, latched DC state was met in the ladder. The runs of this
  configuration all land on the working state, but it has not been shown to
  be gone.
- Not built yet: the gm_cell layout, its DRC, LVS and extraction (so no
  figure is on the extracted cell), the real-number model and its bench, the
  datasheet, and the planted faults in the layout and the model. The
  shortest benches have not been run at the crossings outside the corner
  list.

The design review and the run that covers each finding are in
`doc/design_review.rst`.

## 5. Use

Two commands build and check everything:

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells (plain, and with estimated wire loads and junction areas), adds the same wire-load estimate to the ladder, runs every bench at typical with `signoff sim` and prints the table of results |
| `make check` | runs the measurement tests (`tclsh tests/all.tcl`), the ideal-ladder check (`make ladder-check`) and `signoff run signoff/derivedladder.toml` |

The project needs `signoff`, the project's sign-off tool, which is installed
on the machine and is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows or parts are open,
a run ends in SIGNOFF OPEN, which lists them from `signoff/pending`.
`.ci/run` installs the packages it uses, builds the netlists from source and
runs `make check`; it also runs with an empty HOME. On a clean clone on
8 cores the whole of `.ci/run` took 158 to 196 s over the last runs, well
under the 30 minutes aimed at.

Other tools used: ngspice 45, xschem with the kit's set-up, tclsh 8.6 with
tcllib and tcltest, and the sky130A kit under `$PDK_ROOT`.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | schematics and symbols of gm_ota, cmfb_dda, gm_ctrl, gm_cell and bias_gen |
| `spice/` | the hand-written ladder `derivedladder` |
| `benches/` | ngspice decks: ac, noise, im3, cell, supply, func, startup, the ideal ladder and the bias_gen check |
| `meas/` | Tcl measurement scripts that the benches' post steps run |
| `ladder/` | the prototype derivation and the ideal-ladder check |
| `scripts/` | netlisting, wire-load estimate and the typical run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest cases, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | design review, design notes, cell and bias generator datasheet sections |
