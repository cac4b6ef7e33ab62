* test_injector DC currents, idle split, disabled state and pin capacitance
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/test_injector.spice

.param vsup=1.2 vpin=0.65
.option method=gear reltol=1e-4
.temp 27

* supplies
* The logic drivers and the itest source sit on a bench supply of their own,
* so that i(vdd) is the injector alone.
vdd vdd 0 {vsup}
vbench vbench 0 {vsup}

* itest reference
* A bench source with 50 mV of compliance to its supply. An ideal current
* source would drive itest far above the rail once en cuts the diode off.
bitest vbench itest i = 25u*tanh(max(v(vbench)-v(itest), 0)/50m)

* control inputs through kit cells
ven enraw 0 {vsup}
vselp selpraw 0 {vsup}
vseln selnraw 0 0
xenbuf en enraw vbench 0 sg13g2_buf_1
xselpbuf selp selpraw vbench 0 sg13g2_buf_1
xselnbuf seln selnraw vbench 0 sg13g2_buf_1

* TIA inputs held at their operating point
vpinp injp 0 {vpin} ac 0
vpinn injn 0 {vpin} ac 0

xdut vdd 0 itest en selp seln injp injn test_injector

.control
* selp only
op
let injp = -1e6*i(vpinp)
let injn = -1e6*i(vpinn)
let itest = v(itest)
let tail = v(xdut.tail)
echo "injp_selp_ua = $&injp"
echo "injn_selp_ua = $&injn"
echo "itest_v = $&itest"
echo "tail_v = $&tail"

* seln only
alter vselp dc = 0
alter vseln dc = 1.2
op
let injp = -1e6*i(vpinp)
let injn = -1e6*i(vpinn)
echo "injp_seln_ua = $&injp"
echo "injn_seln_ua = $&injn"

* idle, both switches on
alter vselp dc = 1.2
op
let injp = -1e6*i(vpinp)
let injn = -1e6*i(vpinn)
let split = 100*(injp - injn)/(injp + injn)
echo "injp_idle_ua = $&injp"
echo "injn_idle_ua = $&injn"
echo "split_error_pct = $&split"

* idle with 10 mV across the TIA inputs
alter vpinp dc = 0.655
alter vpinn dc = 0.645
op
let injp = -1e6*i(vpinp)
let injn = -1e6*i(vpinn)
let split = 100*(injp - injn)/(injp + injn)
echo "split_error_10mv_pct = $&split"
alter vpinp dc = 0.65
alter vpinn dc = 0.65

* pin voltage range, selp only
alter vseln dc = 0
alter vpinp dc = 0.5
op
let injp = -1e6*i(vpinp)
echo "injp_selp_0v5_ua = $&injp"
alter vpinp dc = 0.8
op
let injp = -1e6*i(vpinp)
echo "injp_selp_0v8_ua = $&injp"
alter vpinp dc = 0.65

* pin capacitance in test mode, selp on and seln off
alter vpinp acmag = 1
ac lin 1 1g 1g
let cpin = 1e15*imag(-i(vpinp))/(2*pi*1e9)
echo "cinjp_on_ff = $&cpin"
alter vpinp acmag = 0
alter vpinn acmag = 1
ac lin 1 1g 1g
let cpin = 1e15*imag(-i(vpinn))/(2*pi*1e9)
echo "cinjn_off_sel_ff = $&cpin"
alter vpinn acmag = 0

* disabled, selects left high
alter ven dc = 0
alter vseln dc = 1.2
op
let injp = -1e9*i(vpinp)
let injn = -1e9*i(vpinn)
let itest = -1e9*i(vbench)
let supply = -1e9*i(vdd)
let mirror = v(xdut.mirror)
echo "injp_off_na = $&injp"
echo "injn_off_na = $&injn"
echo "bench_supply_off_na = $&itest"
echo "vdd_off_na = $&supply"
echo "mirror_off_v = $&mirror"

* pin capacitance while disabled
alter vpinp acmag = 1
ac lin 1 1g 1g
let cpin = 1e15*imag(-i(vpinp))/(2*pi*1e9)
echo "cinjp_off_ff = $&cpin"
alter vpinp acmag = 0
alter vpinn acmag = 1
ac lin 1 1g 1g
let cpin = 1e15*imag(-i(vpinn))/(2*pi*1e9)
echo "cinjn_off_ff = $&cpin"
.endc

.end
