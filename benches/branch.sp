* derivedladder branch bench
* ----------------------------------------------------------------------------
* branch.sp   output branch current of every cell
* ----------------------------------------------------------------------------

.include build/netlist/derivedladder.wl.spice
.include benches/settings.inc

* Every device current is kept, because the drawn cell's devices are
* renumbered by extraction. The post script finds the NMOS cascodes by
* their nets.
.options savecurrents

Vdd   vdd  0   {vdd}
Vbias bsup 0   3.3
Iit   bsup itune {itune_hi}
Iref  bsup iref  10u
Vrng  rng  0   {vdd}

Rsp vcm inp 1k
Rsn vcm inn 1k
XF  inp inn outp outn itune iref rng 0 vcm vdd 0 derivedladder
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd} v(xf.v1p)={0.6*vdd} v(xf.v1n)={0.6*vdd}
.nodeset v(xf.i2p)={0.6*vdd} v(xf.i2n)={0.6*vdd} v(xf.v3p)={0.6*vdd} v(xf.v3n)={0.6*vdd}
Clp outp 0 1p
Cln outn 0 1p

.control
set num_threads=1
op
set filetype=ascii
write branch_op.raw
.endc
.end
