* Serlux offset: differential output offset with the 12.5 uA average applied
.include ../spice/rx_top.spice
.include common.sp
.include quiet.sp

vopt opt 0 dc 0.25

.control
op
let vos_mv = 1000*abs(v(xrx.bufp) - v(xrx.bufn))
let ea_input_mv = 1000*(v(xrx.xoffset.fp) - v(xrx.xoffset.fn))
print vos_mv ea_input_mv
.endc
.end
