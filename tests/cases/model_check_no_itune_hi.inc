* ITUNE endpoints with the upper one misnamed
.param  itune_lo = 5.5u
.param  itune_top = 50u
