* Serlux ac: optical input to the buffer output, 10 kHz to 30 GHz
.include ../spice/rx_top.spice
.include common.sp
.include quiet.sp

vopt opt 0 dc 0.25 ac 1

.control
ac dec 40 10k 30g
let zt = db(v(xrx.bufp) - v(xrx.bufn)) - db(50e-6)
meas ac zt_dbohm find zt at=100e6
let zn = zt - zt_dbohm
meas ac peaking_db max zn from=10e3 to=30e9
meas ac f_high when zn=-3 fall=1 from=100e6 to=30e9
meas ac f_low when zn=-3 rise=1 from=10e3 to=100e6
let phase = 180/pi*cph(v(xrx.bufp) - v(xrx.bufn))
meas ac phase_deg find phase at=100e6
let bw_ghz = f_high/1e9
let f_low_mhz = f_low/1e6
print bw_ghz
print f_low_mhz
wrdata ac.txt zt
.endc
.end
