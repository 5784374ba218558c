* ----------------------------------------------------------------------------
* settings.inc   tuning endpoints shared by every bench
* ----------------------------------------------------------------------------

* one pair of ITUNE endpoints for both ranges and every corner
.param  itune_lo = 5.5u
.param  itune_hi = 50u
.csparam itune_lo = {itune_lo}
.csparam itune_hi = {itune_hi}
