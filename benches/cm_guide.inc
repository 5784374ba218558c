* ----------------------------------------------------------------------------
* cm_guide.inc   common-mode guide for the ladder's operating point
* ----------------------------------------------------------------------------

* ngspice's first Newton attempt seldom converges on the whole filter (it
* throws the mirror nodes of bias_gen and gm_ctrl tens of volts), so every
* operating point is found by gmin stepping. Stepping drops the .nodeset
* seeds and starts with every node shunted hard to ground; the cells bias
* up only below about 1e-6 S a node, and by then the state nodes sit in the
* ladder's latched common-mode state (node 2 and the output near 0.3 V,
* node 3 near 1.5 V; design notes, note 11). At some settings of ss_cold
* and ss_hot that branch ends in a fold (near 2.4e-7 S at ss_cold, 50 uA,
* low range), where stepping fails and ngspice falls back on a transient.
*
* Each source below draws equal currents from the two nodes of a state pair
* while the pair's common mode lies more than 0.1 V from the source's common
* mode (the mean of INP and INN), with a square law beyond that, and
* carries nothing within 0.1 V. A working state lies within about 20 mV
* (five corners, both ranges, source common mode up to 100 mV either way),
* so at its operating point the sources carry no current and add no
* conductance and no noise. The benches check that (@bcmg1p[i] to
* @bcmg4p[i] all zero); where a source carries current there is no working
* state near the source's common mode (note 17), and the bench runs that
* point again with guide_on = 0, which leaves ngspice's own search. The
* sources act in operating points only (time zero) and are open in a
* transient. Instance XF and nodes INP, INN, OUTP and OUTN as in the benches
* that include it.

.param guide_on = 1
.func cmguide(vp, vn, vi) {guide_on * 0.1 * (pow(max((vp + vn) / 2 - vi - 0.1, 0), 2) - pow(max(vi - 0.1 - (vp + vn) / 2, 0), 2))}

Bcmg1p xf.v1p 0 I = time > 0 ? 0 : cmguide(v(xf.v1p), v(xf.v1n), (v(inp) + v(inn)) / 2)
Bcmg1n xf.v1n 0 I = time > 0 ? 0 : cmguide(v(xf.v1p), v(xf.v1n), (v(inp) + v(inn)) / 2)
Bcmg2p xf.i2p 0 I = time > 0 ? 0 : cmguide(v(xf.i2p), v(xf.i2n), (v(inp) + v(inn)) / 2)
Bcmg2n xf.i2n 0 I = time > 0 ? 0 : cmguide(v(xf.i2p), v(xf.i2n), (v(inp) + v(inn)) / 2)
Bcmg3p xf.v3p 0 I = time > 0 ? 0 : cmguide(v(xf.v3p), v(xf.v3n), (v(inp) + v(inn)) / 2)
Bcmg3n xf.v3n 0 I = time > 0 ? 0 : cmguide(v(xf.v3p), v(xf.v3n), (v(inp) + v(inn)) / 2)
Bcmg4p outp   0 I = time > 0 ? 0 : cmguide(v(outp), v(outn), (v(inp) + v(inn)) / 2)
Bcmg4n outn   0 I = time > 0 ? 0 : cmguide(v(outp), v(outn), (v(inp) + v(inn)) / 2)
