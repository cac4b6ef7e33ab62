* Serlux TIA stages: gains, poles and saturation margins inside the working chain
.include ../spice/rx_top.spice
.include common.sp

vopt opt 0 dc 0.25 ac 1

* test pins and the slicer clock through 1 kohm, test reference off until the test-mode point
vmode mode 0 0
rtest_en test_en mode 1k
rinj_p inj_p mode 1k
rinj_n inj_n mode 1k
rclk clk_slice 0 1k
itest vdd itest 0
ritest itest 0 1meg

.control
* Vds less the model's saturation voltage, with the 12.5 uA average applied
op
let stage1_margin = v(xrx.xtia.t1) - @n.xrx.xtia.xt1.nsg13_lv_nmos[vdss]
let stage2_margin = v(xrx.xtia.t2) - @n.xrx.xtia.xt2.nsg13_lv_nmos[vdss]
let buffer_margin = v(xrx.xbuffer.tb) - @n.xrx.xbuffer.xtb.nsg13_lv_nmos[vdss]
let pair1a_margin = v(xrx.xtia.d1n) - v(xrx.xtia.t1) - @n.xrx.xtia.xm1a.nsg13_lv_nmos[vdss]
let pair1b_margin = v(xrx.xtia.d1p) - v(xrx.xtia.t1) - @n.xrx.xtia.xm1b.nsg13_lv_nmos[vdss]
let pair1_margin = min(pair1a_margin, pair1b_margin)
let pair2_margin = min(v(xrx.tiap) - v(xrx.xtia.t2) - @n.xrx.xtia.xm2a.nsg13_lv_nmos[vdss], v(xrx.tian) - v(xrx.xtia.t2) - @n.xrx.xtia.xm2b.nsg13_lv_nmos[vdss])
let input_cm = (v(pd) + v(pd_dummy))/2
let drain1_cm = (v(xrx.xtia.d1p) + v(xrx.xtia.d1n))/2
let gate2_cm = (v(xrx.xtia.g2p) + v(xrx.xtia.g2n))/2
let output_cm = (v(xrx.tiap) + v(xrx.tian))/2
print stage1_margin stage2_margin buffer_margin pair1_margin pair2_margin
print input_cm drain1_cm gate2_cm output_cm

* limiting amplifier: each tail and each pair at balance
let la_tail1_margin = v(xrx.xlimiter.t1) - @n.xrx.xlimiter.xt1.nsg13_lv_nmos[vdss]
let la_tail2_margin = v(xrx.xlimiter.t2) - @n.xrx.xlimiter.xt2.nsg13_lv_nmos[vdss]
let la_tail3_margin = v(xrx.xlimiter.t3) - @n.xrx.xlimiter.xt3.nsg13_lv_nmos[vdss]
let la_tail4_margin = v(xrx.xlimiter.t4) - @n.xrx.xlimiter.xt4.nsg13_lv_nmos[vdss]
let la_pair1_margin = min(v(xrx.xlimiter.o1n) - v(xrx.xlimiter.t1) - @n.xrx.xlimiter.xm1p.nsg13_lv_nmos[vdss], v(xrx.xlimiter.o1p) - v(xrx.xlimiter.t1) - @n.xrx.xlimiter.xm1n.nsg13_lv_nmos[vdss])
let la_pair2_margin = min(v(xrx.xlimiter.o2n) - v(xrx.xlimiter.t2) - @n.xrx.xlimiter.xm2p.nsg13_lv_nmos[vdss], v(xrx.xlimiter.o2p) - v(xrx.xlimiter.t2) - @n.xrx.xlimiter.xm2n.nsg13_lv_nmos[vdss])
let la_pair3_margin = min(v(xrx.xlimiter.o3n) - v(xrx.xlimiter.t3) - @n.xrx.xlimiter.xm3p.nsg13_lv_nmos[vdss], v(xrx.xlimiter.o3p) - v(xrx.xlimiter.t3) - @n.xrx.xlimiter.xm3n.nsg13_lv_nmos[vdss])
let la_pair4_margin = min(v(outn) - v(xrx.xlimiter.t4) - @n.xrx.xlimiter.xm4p.nsg13_lv_nmos[vdss], v(outp) - v(xrx.xlimiter.t4) - @n.xrx.xlimiter.xm4n.nsg13_lv_nmos[vdss])
let la_gate_cm = (v(xrx.xlimiter.g1p) + v(xrx.xlimiter.g2p) + v(xrx.xlimiter.g3p) + v(xrx.xlimiter.g4p))/4
print la_tail1_margin la_tail2_margin la_tail3_margin la_tail4_margin
print la_pair1_margin la_pair2_margin la_pair3_margin la_pair4_margin la_gate_cm

ac dec 40 10e6 60g
* each ratio is a stage's transfer, since both nodes carry the chain's own signal
let stage1 = (v(xrx.xtia.d1p) - v(xrx.xtia.d1n))/(v(pd) - v(pd_dummy))
let stage2 = (v(xrx.tiap) - v(xrx.tian))/(v(xrx.xtia.g2p) - v(xrx.xtia.g2n))
let buffer = (v(xrx.bufp) - v(xrx.bufn))/(v(xrx.tiap) - v(xrx.tian))
let coupling = (v(xrx.xtia.g2p) - v(xrx.xtia.g2n))/(v(xrx.xtia.d1p) - v(xrx.xtia.d1n))
let stage1_db = db(stage1)
let stage2_db = db(stage2)
let buffer_db = db(buffer)
let coupling_db = db(coupling)
meas ac stage1_gain_db find stage1_db at=100e6
meas ac stage2_gain_db find stage2_db at=100e6
meas ac buffer_gain_db find buffer_db at=100e6
meas ac coupling_db find coupling_db at=100e6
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
let core_gain = 10^((stage1_gain_db + stage2_gain_db + coupling_db)/20)
print stage1_pole_ghz stage2_pole_ghz buffer_pole_ghz stage1_gbw_ghz stage2_gbw_ghz core_gain

* limiting amplifier stages, each from its own gates, which include the coupling before it
let la_stage1 = db((v(xrx.xlimiter.o1p) - v(xrx.xlimiter.o1n))/(v(xrx.xlimiter.g1p) - v(xrx.xlimiter.g1n)))
let la_stage2 = db((v(xrx.xlimiter.o2p) - v(xrx.xlimiter.o2n))/(v(xrx.xlimiter.g2p) - v(xrx.xlimiter.g2n)))
let la_stage3 = db((v(xrx.xlimiter.o3p) - v(xrx.xlimiter.o3n))/(v(xrx.xlimiter.g3p) - v(xrx.xlimiter.g3n)))
let la_stage4 = db((v(outp) - v(outn))/(v(xrx.xlimiter.g4p) - v(xrx.xlimiter.g4n)))
meas ac la_stage1_gain_db find la_stage1 at=100e6
meas ac la_stage2_gain_db find la_stage2 at=100e6
meas ac la_stage3_gain_db find la_stage3 at=100e6
meas ac la_stage4_gain_db find la_stage4 at=100e6
let la_stage1_drop = la_stage1 - la_stage1_gain_db
let la_stage2_drop = la_stage2 - la_stage2_gain_db
let la_stage3_drop = la_stage3 - la_stage3_gain_db
let la_stage4_drop = la_stage4 - la_stage4_gain_db
meas ac la_stage1_pole when la_stage1_drop=-3 fall=1
meas ac la_stage2_pole when la_stage2_drop=-3 fall=1
meas ac la_stage3_pole when la_stage3_drop=-3 fall=1
meas ac la_stage4_pole when la_stage4_drop=-3 fall=1
let la_stage1_pole_ghz = la_stage1_pole/1e9
let la_stage2_pole_ghz = la_stage2_pole/1e9
let la_stage3_pole_ghz = la_stage3_pole/1e9
let la_stage4_pole_ghz = la_stage4_pole/1e9
let la_stage1_gbw_ghz = la_stage1_pole_ghz*10^(la_stage1_gain_db/20)
let la_stage2_gbw_ghz = la_stage2_pole_ghz*10^(la_stage2_gain_db/20)
let la_stage3_gbw_ghz = la_stage3_pole_ghz*10^(la_stage3_gain_db/20)
let la_stage4_gbw_ghz = la_stage4_pole_ghz*10^(la_stage4_gain_db/20)
print la_stage1_pole_ghz la_stage2_pole_ghz la_stage3_pole_ghz la_stage4_pole_ghz
print la_stage1_gbw_ghz la_stage2_gbw_ghz la_stage3_gbw_ghz la_stage4_gbw_ghz

* test mode in the dark: both switches on, so each input carries half the 25 uA tail
alter vopt dc = 0
alter vmode dc = $&vdd
alter itest dc = 25u
op
let test_stage1_margin = v(xrx.xtia.t1) - @n.xrx.xtia.xt1.nsg13_lv_nmos[vdss]
let test_stage2_margin = v(xrx.xtia.t2) - @n.xrx.xtia.xt2.nsg13_lv_nmos[vdss]
let test_buffer_margin = v(xrx.xbuffer.tb) - @n.xrx.xbuffer.xtb.nsg13_lv_nmos[vdss]
let test_pair1_margin = min(v(xrx.xtia.d1n) - v(xrx.xtia.t1) - @n.xrx.xtia.xm1a.nsg13_lv_nmos[vdss], v(xrx.xtia.d1p) - v(xrx.xtia.t1) - @n.xrx.xtia.xm1b.nsg13_lv_nmos[vdss])
let test_input_cm = (v(pd) + v(pd_dummy))/2
print test_stage1_margin test_stage2_margin test_buffer_margin test_pair1_margin test_input_cm
let test_la_tail12 = min(v(xrx.xlimiter.t1) - @n.xrx.xlimiter.xt1.nsg13_lv_nmos[vdss], v(xrx.xlimiter.t2) - @n.xrx.xlimiter.xt2.nsg13_lv_nmos[vdss])
let test_la_tail34 = min(v(xrx.xlimiter.t3) - @n.xrx.xlimiter.xt3.nsg13_lv_nmos[vdss], v(xrx.xlimiter.t4) - @n.xrx.xlimiter.xt4.nsg13_lv_nmos[vdss])
let test_la_tail_margin = min(test_la_tail12, test_la_tail34)
let test_la_pair12 = min(min(v(xrx.xlimiter.o1n) - v(xrx.xlimiter.t1) - @n.xrx.xlimiter.xm1p.nsg13_lv_nmos[vdss], v(xrx.xlimiter.o1p) - v(xrx.xlimiter.t1) - @n.xrx.xlimiter.xm1n.nsg13_lv_nmos[vdss]), min(v(xrx.xlimiter.o2n) - v(xrx.xlimiter.t2) - @n.xrx.xlimiter.xm2p.nsg13_lv_nmos[vdss], v(xrx.xlimiter.o2p) - v(xrx.xlimiter.t2) - @n.xrx.xlimiter.xm2n.nsg13_lv_nmos[vdss]))
let test_la_pair34 = min(min(v(xrx.xlimiter.o3n) - v(xrx.xlimiter.t3) - @n.xrx.xlimiter.xm3p.nsg13_lv_nmos[vdss], v(xrx.xlimiter.o3p) - v(xrx.xlimiter.t3) - @n.xrx.xlimiter.xm3n.nsg13_lv_nmos[vdss]), min(v(outn) - v(xrx.xlimiter.t4) - @n.xrx.xlimiter.xm4p.nsg13_lv_nmos[vdss], v(outp) - v(xrx.xlimiter.t4) - @n.xrx.xlimiter.xm4n.nsg13_lv_nmos[vdss]))
let test_la_pair_margin = min(test_la_pair12, test_la_pair34)
print test_la_tail_margin test_la_pair_margin
.endc
.end
