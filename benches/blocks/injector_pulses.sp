* test_injector current pulses at 250 Mb/s into 1 kohm loads, at tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/test_injector.spice

.param vsup=1.2
.option method=gear reltol=1e-4
.temp 27

vdd vdd 0 {vsup}
vbench vbench 0 {vsup}

* itest reference, scaled by v(scale) so the second run can turn it off
vscale scale 0 1
bitest vbench itest i = 25u*v(scale)*tanh(max(v(vbench)-v(itest), 0)/50m)

* enable and selects from kit cells on vdd
* Idle (both high) until 8 ns, then the bits 1 0 1 1 0 0 1 0 at 4 ns each,
* then idle again from 40 ns.
ven enraw 0 {vsup}
vselp selpraw 0 pwl(0 {vsup} 11.99n {vsup} 12.01n 0 15.99n 0 16.01n {vsup}
+ 23.99n {vsup} 24.01n 0 31.99n 0 32.01n {vsup} 35.99n {vsup} 36.01n 0
+ 39.99n 0 40.01n {vsup})
vseln selnraw 0 pwl(0 {vsup} 7.99n {vsup} 8.01n 0 11.99n 0 12.01n {vsup}
+ 15.99n {vsup} 16.01n 0 23.99n 0 24.01n {vsup} 31.99n {vsup} 32.01n 0
+ 35.99n 0 36.01n {vsup})
xenbuf en enraw vdd 0 sg13g2_buf_1
xselpbuf selp selpraw vdd 0 sg13g2_buf_1
xselnbuf seln selnraw vdd 0 sg13g2_buf_1

* TIA input stand-ins
rloadp injp loadp 1k
rloadn injn loadn 1k
vloadp loadp 0 0.65
vloadn loadn 0 0.65

xdut vdd 0 itest en selp seln injp injn test_injector

.control
tran 2p 44n
let sinkp = -i(vloadp)
let sinkn = -i(vloadn)

* levels
meas tran idlep find sinkp at=7.5n
meas tran idlen find sinkn at=7.5n
meas tran highp find sinkp at=11.5n
meas tran lown find sinkn at=11.5n
meas tran lowp find sinkp at=15.5n
meas tran highn find sinkn at=15.5n
let value = 1e6*idlep
echo "injp_idle_ua = $&value"
let value = 1e6*idlen
echo "injn_idle_ua = $&value"
let value = 1e6*highp
echo "injp_on_ua = $&value"
let value = 1e9*lowp
echo "injp_off_na = $&value"
let value = 1e6*highn
echo "injn_on_ua = $&value"
let value = 1e9*lown
echo "injn_off_na = $&value"

* 10 to 90 % edges of the injp pulse at 16 ns (rising) and 24 ns (falling)
let low10 = lowp + 0.1*(highp - lowp)
let high90 = lowp + 0.9*(highp - lowp)
meas tran trise trig sinkp val=$&low10 rise=1 td=15.5n targ sinkp val=$&high90 rise=1 td=15.5n
meas tran tfall trig sinkp val=$&high90 fall=1 td=23.5n targ sinkp val=$&low10 fall=1 td=23.5n
let value = 1e12*trise
echo "injp_rise_ps = $&value"
let value = 1e12*tfall
echo "injp_fall_ps = $&value"

* from the raw select edge at 16 ns to the 50 % point of the injp current
let half = (highp + lowp)/2
meas tran tmid when sinkp=$&half rise=1 td=15.5n
let value = 1e12*(tmid - 16n)
echo "select_to_current_ps = $&value"

* peak current through the rising edge
meas tran peakp max sinkp from=15.9n to=17n
let value = 1e6*peakp
echo "injp_peak_ua = $&value"

* charge moved by the switch edges alone, with itest off
alter vscale dc = 0
tran 2p 44n
let sinkp = -i(vloadp)
meas tran qrise integ sinkp from=15.9n to=16.9n
meas tran qfall integ sinkp from=23.9n to=24.9n
let value = 1e15*qrise
echo "edge_charge_rise_fc = $&value"
let value = 1e15*qfall
echo "edge_charge_fall_fc = $&value"
.endc

.end
