* Serlux TIA stages: each stage's gain and pole with its real load, inside the working chain
.include ../spice/rx_top.spice
.include common.sp
.include quiet.sp

vopt opt 0 dc 0.25 ac 1

.control
op
let stage1_tail_v = v(xrx.xtia.t1)
let stage2_tail_v = v(xrx.xtia.t2)
let buffer_tail_v = v(xrx.xbuffer.tb)
print stage1_tail_v stage2_tail_v buffer_tail_v

ac dec 40 10e6 60g
* each ratio is a stage's transfer, since both nodes carry the chain's own signal
let stage1 = (v(xrx.xtia.d1p) - v(xrx.xtia.d1n))/(v(pd) - v(pd_dummy))
let stage2 = (v(xrx.tiap) - v(xrx.tian))/(v(xrx.xtia.d1p) - v(xrx.xtia.d1n))
let buffer = (v(outp) - v(outn))/(v(xrx.tiap) - v(xrx.tian))
let stage1_db = db(stage1)
let stage2_db = db(stage2)
let buffer_db = db(buffer)
meas ac stage1_gain_db find stage1_db at=100e6
meas ac stage2_gain_db find stage2_db at=100e6
meas ac buffer_gain_db find buffer_db at=100e6
let stage1_drop = stage1_db - stage1_gain_db
let stage2_drop = stage2_db - stage2_gain_db
let buffer_drop = buffer_db - buffer_gain_db
meas ac stage1_pole when stage1_drop=-3 fall=1
meas ac stage2_pole when stage2_drop=-3 fall=1
meas ac buffer_pole when buffer_drop=-3 fall=1
let stage1_pole_ghz = stage1_pole/1e9
let stage2_pole_ghz = stage2_pole/1e9
let buffer_pole_ghz = buffer_pole/1e9
let stage1_gbw_ghz = stage1_pole_ghz*10^(stage1_gain_db/20)
let stage2_gbw_ghz = stage2_pole_ghz*10^(stage2_gain_db/20)
let core_gain = 10^((stage1_gain_db + stage2_gain_db)/20)
print stage1_pole_ghz stage2_pole_ghz buffer_pole_ghz stage1_gbw_ghz stage2_gbw_ghz core_gain
.endc
.end
