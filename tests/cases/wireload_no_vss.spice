* ----------------------------------------------------------------------------
* wireload_no_vss.spice   an internal net in a cell without VSS
* ----------------------------------------------------------------------------

.subckt divider TOP OUT GND
R1 TOP MID 10k
R2 MID OUT 10k
R3 OUT GND 10k
.ends
