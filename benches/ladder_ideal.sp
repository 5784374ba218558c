derivedladder ideal Gm-C ladder against its LC prototype
* ----------------------------------------------------------------------------
* ladder_ideal.sp   ideal Gm-C ladder against LC prototype
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Prototype and scaling
* ----------------------------------------------------------------------------

* normalized values for Rs = RL = 1 and a 1 rad/s ripple edge, from ladder/prototype.tcl
.param c1n     = 1.099
.param l2n     = 1.219
.param c2n     = 0.2304
.param c3n     = 1.417
.param l4n     = 1.297
.param fcratio = 1.0882

.param fc      = 10meg
.param twopi   = 6.283185307179586
.param wp      = {twopi*fc/fcratio}
.param r0      = 1k
.param gm      = 200u

* C0 is the differential unit capacitance, so every integrating node gets
* 2*C0 per side for a unit coefficient, and the ripple edge sits at gm/C0.
.param c0      = {gm/wp}

* ----------------------------------------------------------------------------
* LC prototype
* ----------------------------------------------------------------------------

vs     src   0     dc 0 ac 1
rs     src   n1    {r0}
c1     n1    0     {c1n/(r0*wp)}
l2     n1    n3    {l2n*r0/wp}
c2     n1    n3    {c2n/(r0*wp)}
c3     n3    0     {c3n/(r0*wp)}
l4     n3    n4    {l4n*r0/wp}
rl     n4    0     {r0}

* ----------------------------------------------------------------------------
* Ideal Gm-C ladder
* ----------------------------------------------------------------------------

* dual-input transconductor, gm*(vA + vB) into outp and out of outn
.subckt gmcell ap an bp bn outp outn
ga     outn  outp  ap    an    {gm}
gb     outn  outp  bp    bn    {gm}
.ends gmcell

* Ideal G sources leave the common mode of every pair floating. This
* holds it at ground with a pure common-mode conductance that draws the
* same current from both sides and so never touches the differential path.
.subckt cmhold p n
gpp    p     0     p     0     1m
gpn    p     0     n     0     1m
gnp    n     0     p     0     1m
gnn    n     0     n     0     1m
.ends cmhold

vinp   inp   0     dc 0 ac 0.5
vinn   inn   0     dc 0 ac 0.5 180

* states V1, I2, V3, I4
xin    inp   inn   inp   inn   v1p   v1n   gmcell
xterm  v1n   v1p   i2n   i2p   v1p   v1n   gmcell
xl2    v1p   v1n   v3n   v3p   i2p   i2n   gmcell
xc3    i2p   i2n   i4n   i4p   v3p   v3n   gmcell
xl4    v3p   v3n   i4n   i4p   i4p   i4n   gmcell

cv1p   v1p   0     {2*c0*c1n}
cv1n   v1n   0     {2*c0*c1n}
ci2p   i2p   0     {2*c0*l2n}
ci2n   i2n   0     {2*c0*l2n}
cv3p   v3p   0     {2*c0*c3n}
cv3n   v3n   0     {2*c0*c3n}
ci4p   i4p   0     {2*c0*l4n}
ci4n   i4n   0     {2*c0*l4n}

* bridging pair, P to P and N to N
cbrp   v1p   v3p   {2*c0*c2n}
cbrn   v1n   v3n   {2*c0*c2n}

xcm1   v1p   v1n   cmhold
xcm2   i2p   i2n   cmhold
xcm3   v3p   v3n   cmhold
xcm4   i4p   i4n   cmhold

* ripple edge of the scaled prototype, visible to the control block
.csparam fedge = {fc/fcratio}

* ----------------------------------------------------------------------------
* Sweep and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1

* deviation over the full sweep, where the LC response is above -60 dB
ac dec 100 10k 100meg
let hlc  = db(2*v(n4))
let hgmc = db(v(i4p) - v(i4n))
let inband = hlc gt -60
let ladder_dev_db = vecmax(abs(hgmc - hlc)*inband)
echo "ladder_dev_db = $&ladder_dev_db"

* Ripple, cut-off and stopband come from fine linear sweeps, because the
* decade grid lands on neither the ripple edge nor 1.6 fc and the response
* is steep at both.
ac lin 2001 10e3 $&fedge
let hgmc = db(v(i4p) - v(i4n))
let ideal_ripple_db = vecmax(hgmc) - vecmin(hgmc)
echo "ideal_ripple_db = $&ideal_ripple_db"

let fhigh = 1.5*fedge
ac lin 2001 $&fedge $&fhigh
let hgmc = db(v(i4p) - v(i4n))
meas ac fcg when hgmc=-3 fall=1
let ideal_fc_mhz = fcg/1e6
echo "ideal_fc_mhz = $&ideal_fc_mhz"
let fstop = 1.6*fcg

ac lin 4001 $&fstop 100e6
let hgmc = db(v(i4p) - v(i4n))
let ideal_atten_db = -vecmax(hgmc)
echo "ideal_atten_db = $&ideal_atten_db"
.endc

.end
