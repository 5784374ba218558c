* derivedladder tuning DAC bench
* ----------------------------------------------------------------------------
* dac.sp   tuning DAC law, output resistance and off current
* ----------------------------------------------------------------------------

.include build/netlist/tune_dac.wl.spice

* The DAC has its own supply source, so its supply current can be read.
Vdd   vdd  0 {vdd}
Vdac  vdda 0 {vdd}

* ============================================================================
* Replica of bias_gen's IBIAS mirror and VBPC stack
* ============================================================================

* bias_gen's own operating point needs gmin stepping whenever its ITUNE
* moves, which makes a code sweep on it take minutes, so the DAC runs on
* this replica: 5.5 uA into the 26.4/4 source and 17.6/1 cascode of an
* IBIAS copy, and 5 uA into bias_gen's VBPC stack.
Iref  vbp 0 5.5u
XRS   rs  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4    W=26.4
XRC   vbp vbc rs  vdd sky130_fd_pr__pfet_01v8_lvt L=1    W=17.6
Ivbc  vbc 0 5u
XRT   rt  vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=0.88
XRD   vbc vbc rt  vdd sky130_fd_pr__pfet_01v8_lvt L=0.5  W=2.5
.nodeset v(vbp)={vdd - 0.65} v(rs)={vdd - 0.28}

* ============================================================================
* Replica of bias_gen's ITUNE input
* ============================================================================

* four 10/2 diodes under 5/0.5 cascodes at a VBNC stack of 5 uA
Ivbn  vdd vbn 5u
XNC   vbn  vbn  nn   0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.5
XNT   nn   vbn  0    0 sky130_fd_pr__nfet_01v8     L=8   W=0.85
XLC   load vbn  lt   0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5  mult=4 m=4
XLD   lt   load 0    0 sky130_fd_pr__nfet_01v8     L=2   W=10 mult=4 m=4

* Output current is read in Vm. The load node is forced only for the
* output resistance runs; 1 Tohm leaves it free to within 1 pA.
.param rforce=1T vforce=0.5 enable=1
Vm    iout  load  0
Rf    load  force {rforce}
Vf    force 0     {vforce}

* ============================================================================
* Code lines
* ============================================================================

* T[k] = (CODE[10:7] > k), B[j] = CODE[j], full swing, from one swept node
Vcode code 0 0
Ven   en   0 {enable * vdd}
.func therm(k) {floor((v(code) + 0.01) / 128) > k ? vdd : 0}
.func bit(j) {vdd * (floor((v(code) + 0.01) / 2**j) - 2 * floor((v(code) + 0.01) / 2**(j + 1)))}
BT14 t14 0 V = {therm(14)}
BT13 t13 0 V = {therm(13)}
BT12 t12 0 V = {therm(12)}
BT11 t11 0 V = {therm(11)}
BT10 t10 0 V = {therm(10)}
BT9  t9  0 V = {therm(9)}
BT8  t8  0 V = {therm(8)}
BT7  t7  0 V = {therm(7)}
BT6  t6  0 V = {therm(6)}
BT5  t5  0 V = {therm(5)}
BT4  t4  0 V = {therm(4)}
BT3  t3  0 V = {therm(3)}
BT2  t2  0 V = {therm(2)}
BT1  t1  0 V = {therm(1)}
BT0  t0  0 V = {therm(0)}
BB6  b6  0 V = {bit(6)}
BB5  b5  0 V = {bit(5)}
BB4  b4  0 V = {bit(4)}
BB3  b3  0 V = {bit(3)}
BB2  b2  0 V = {bit(2)}
BB1  b1  0 V = {bit(1)}
BB0  b0  0 V = {bit(0)}

XDUT vbp vbc iout en t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ b6 b5 b4 b3 b2 b1 b0 vdda 0 tune_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The default reltol leaves errors of 2 nA, a tenth of a step.
option reltol=1e-5 abstol=1e-14

* ----------------------------------------------------------------------------
* Codes into the free ITUNE replica
* ----------------------------------------------------------------------------

* Every code of the two lowest and the two highest segments, which hold
* every binary step at the smallest and the largest output, and four codes
* around each upper step in between. A sweep of all 2048 codes takes over
* three minutes: with the kit's junction areas a quarter of the codes fall
* back to gmin stepping.
foreach start 0 1792 254 382 510 638 766 894 1022 1150 1278 1406 1534 1662 1790
  let stop = $start + 3
  if $start = 0 | $start = 1792
    let stop = $start + 255
  end
  dc Vcode $start $&stop 1
  let code = v(code)
  let iout = i(Vm)
  wrdata dac_codes_{$start}.dat code iout
  destroy all
end

* ----------------------------------------------------------------------------
* Output forced to 0.5 V and 1.0 V at the floor, mid scale and full scale
* ----------------------------------------------------------------------------

alterparam rforce = 1m
reset
echo "code vout iout" > dac_rout.dat
foreach level 0 1023 1024 2047
  alter Vcode dc = $level
  foreach volts 0.5 1.0
    alter Vf dc = $volts
    op
    let current = i(Vm)
    echo "$level $volts $&current" >> dac_rout.dat
    destroy all
  end
end

* ----------------------------------------------------------------------------
* EN low, from a transient, at both ends of the code
* ----------------------------------------------------------------------------

alterparam rforce = 1T
alterparam enable = 0
reset
foreach level 0 2047
  alter Vcode dc = $level
  tran 10n 1u
  let iout = i(Vm)
  let idd = -i(Vdac)
  wrdata dac_off_{$level}.dat iout idd
  destroy all
end
.endc
.end
