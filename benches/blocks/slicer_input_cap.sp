* slicer input capacitance in reset and after a decision, at tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/slicer.spice

.param vsup=1.2
.option method=gear reltol=1e-4
.temp 27

vdd vdd 0 {vsup}
vclk clk 0 0
vinp inp 0 0.951 ac 0
vinn inn 0 0.949 ac 0

xdut vdd 0 inp inn clk q qb slicer

* A decided latch is a valid DC state with the clock high, so the nodeset
* steers the operating point there instead of the metastable point.
.nodeset v(xdut.setb)=0 v(xdut.resetb)=1.2 v(q)=1.2 v(qb)=0

.control
* reset, clock low
op
let tail = v(xdut.tail)
echo "tail_reset_v = $&tail"
alter vinp acmag = 1
ac lin 1 100meg 100meg
let cin = 1e15*imag(-i(vinp))/(2*pi*1e8)
echo "cin_reset_ff = $&cin"
alter vinp acmag = 0

* evaluation, clock high and latch decided
alter vclk dc = 1.2
op
let setb = v(xdut.setb)
let drain = v(xdut.drainp)
echo "setb_decided_v = $&setb"
echo "drainp_decided_v = $&drain"
alter vinp acmag = 1
ac lin 1 100meg 100meg
let cin = 1e15*imag(-i(vinp))/(2*pi*1e8)
echo "cin_decided_ff = $&cin"
alter vinp acmag = 0
.endc

.end
