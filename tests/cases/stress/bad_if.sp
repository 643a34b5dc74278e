Stress measure test deck with a condition that the reader does not take
* ----------------------------------------------------------------------
* bad_if.sp   an .if that compares with >
* ----------------------------------------------------------------------
.param hv_pad=1
.include cells.spice

.subckt guarded pad vdd vss
.if (hv_pad > 0)
xpad core pad en vdd vss pad_hv
.endif
.ends

xmacro pad vdd 0 guarded
.end
