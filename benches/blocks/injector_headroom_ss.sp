* test_injector tail headroom at ss, 1.14 V, 0 C with the TIA inputs at 0.5 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/test_injector.spice

.param vsup=1.14 vpin=0.5
.option method=gear reltol=1e-4
.temp 0

* supplies and itest reference, as in injector_dc.sp
vdd vdd 0 {vsup}
vbench vbench 0 {vsup}
bitest vbench itest i = 25u*tanh(max(v(vbench)-v(itest), 0)/50m)

* control inputs through kit cells
ven enraw 0 {vsup}
vselp selpraw 0 {vsup}
vseln selnraw 0 0
xenbuf en enraw vbench 0 sg13g2_buf_1
xselpbuf selp selpraw vbench 0 sg13g2_buf_1
xselnbuf seln selnraw vbench 0 sg13g2_buf_1

vpinp injp 0 {vpin}
vpinn injn 0 {vpin}

xdut vdd 0 itest en selp seln injp injn test_injector

.control
* selp only, pins at 0.5 V
op
let vds = @n.xdut.xtail.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xtail.nsg13_lv_nmos[vdss]
let margin = 1e3*(vds - vdsat)
let injp = -1e6*i(vpinp)
let itest = v(itest)
echo "tail_vds_selp_v = $&vds"
echo "tail_vdsat_v = $&vdsat"
echo "tail_margin_selp_mv = $&margin"
echo "injp_selp_0v5_ua = $&injp"
echo "itest_v = $&itest"
set injp_low = "$&injp"

* same current with the pins at 0.8 V
alter vpinp dc = 0.8
op
let injp_high = -1e6*i(vpinp)
let droop = 100*(injp_high - $injp_low)/injp_high
echo "injp_selp_0v8_ua = $&injp_high"
echo "droop_0v5_pct = $&droop"
alter vpinp dc = 0.5

* idle, both switches on
alter vseln dc = 1.14
op
let vds = @n.xdut.xtail.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xtail.nsg13_lv_nmos[vdss]
let margin = 1e3*(vds - vdsat)
echo "tail_vds_idle_v = $&vds"
echo "tail_margin_idle_mv = $&margin"
.endc

.end
