* slicer decisions, clock-to-q and static current at tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/slicer.spice

.param vsup=1.2
.option method=gear reltol=1e-4
.temp 27

* supplies
* Clock driver and output loads run from a bench supply, so that i(vdd) is
* the slicer alone.
vdd vdd 0 {vsup}
vbench vbench 0 {vsup}

* clock
* Rising edges every 4 ns from 2 ns. The clock stops low after the edge at
* 42 ns and makes one more rising edge at 1002 ns, then stays high.
vclkrun clkrun 0 pulse(0 {vsup} 2n 20p 20p 1.98n 4n)
vclkhold clkhold 0 pwl(0 0 1002n 0 1002.02n {vsup})
bclk clkraw 0 v = (time < 45n ? v(clkrun) : 0) + v(clkhold)
xclkbuf clk clkraw vbench 0 sg13g2_buf_4

* data, changed on the falling clock edges
* The edge at 2 ns sees ten times the amplitude negative and presets q low.
* Ten edges follow in the pattern + - + - + + - - + -, and the held edge at
* 1002 ns sees +.
vpattern pattern 0 pwl(0 -10
+ 3.98n -10 4.02n 1 7.98n 1 8.02n -1 11.98n -1 12.02n 1
+ 15.98n 1 16.02n -1 19.98n -1 20.02n 1 23.98n 1 24.02n 1
+ 27.98n 1 28.02n -1 31.98n -1 32.02n -1 35.98n -1 36.02n 1
+ 39.98n 1 40.02n -1 999.98n -1 1000.02n 1)
vamplitude amplitude 0 2m
bdiff diff 0 v = v(amplitude)*v(pattern)
vcm cm 0 0.95

* buffer output stand-in, 250 ohm per side
binp inpsource 0 v = v(cm) + v(diff)/2
binn innsource 0 v = v(cm) - v(diff)/2
rsourcep inpsource inp 250
rsourcen innsource inn 250

xdut vdd 0 inp inn clk q qb slicer

* kit buffer inputs and wire estimate on q and qb
xqload qbuffer q vbench 0 sg13g2_buf_1
xqbload qbbuffer qb vbench 0 sg13g2_buf_1
cwireq q 0 2f
cwireqb qb 0 2f

.control
compose expected values 1 0 1 0 1 1 0 0 1 0

* +-2 mV at 0.95 V common mode
tran 5p 46n
let errors = 0
let k = 0
while k lt 10
  let tsample = 7.9n + 4n*k
  let qsample = -1
  meas tran qsample find v(q) at=$&tsample
  if qsample lt -0.5
    let errors = errors + 1
  else
    if (qsample gt 0.6) ne (expected[k] gt 0.5)
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "decision_errors = $&errors"

* clock-to-q on the edge at 6 ns (q rises) and 10 ns (q falls)
meas tran tclkrise when v(clk)=0.6 rise=2
meas tran tqrise when v(q)=0.6 rise=1 td=5n
meas tran tclkfall when v(clk)=0.6 rise=3
meas tran tqfall when v(q)=0.6 fall=1 td=9n
let riseps = 1e12*(tqrise - tclkrise)
let fallps = 1e12*(tqfall - tclkfall)
echo "clk_to_q_rise_ps = $&riseps"
echo "clk_to_q_fall_ps = $&fallps"

* kickback through the 250 ohm stand-in, data constant from 4 to 8 ns
let inputdiff = v(inp) - v(inn)
meas tran inpmax max v(inp) from=4.1n to=7.9n
meas tran inpmin min v(inp) from=4.1n to=7.9n
meas tran diffmax max inputdiff from=4.1n to=7.9n
meas tran diffmin min inputdiff from=4.1n to=7.9n
let kickmv = 1e3*(inpmax - inpmin)
let kickdiffmv = 1e3*(diffmax - diffmin)
echo "kickback_pp_mv = $&kickmv"
echo "kickback_diff_pp_mv = $&kickdiffmv"

meas tran iclocked avg i(vdd) from=6n to=42n
let clockedua = -1e6*iclocked
echo "supply_current_clocked_ua = $&clockedua"

* clock-to-q with 20 mV, the smallest test-mode signal
alter vamplitude dc = 20m
tran 5p 12n
meas tran tclkrise when v(clk)=0.6 rise=2
meas tran tqrise when v(q)=0.6 rise=1 td=5n
meas tran tclkfall when v(clk)=0.6 rise=3
meas tran tqfall when v(q)=0.6 fall=1 td=9n
let riseps = 1e12*(tqrise - tclkrise)
let fallps = 1e12*(tqfall - tclkfall)
echo "clk_to_q_rise_20mv_ps = $&riseps"
echo "clk_to_q_fall_20mv_ps = $&fallps"
alter vamplitude dc = 2m

* static current, one period at the end of each stopped state
* The tail node charges slowly through the pair after the clock stops, so
* the low state is measured a microsecond later, not after a few periods.
tran 50p 1020n
meas tran istoplow avg i(vdd) from=996n to=1000n
meas tran istophigh avg i(vdd) from=1015n to=1019n
let lowna = -1e9*istoplow
let highna = -1e9*istophigh
echo "static_current_clk_low_na = $&lowna"
echo "static_current_clk_high_na = $&highna"
let qheld = -1
meas tran qheld find v(q) at=1019n
let heldok = qheld gt 0.6
echo "held_decision_ok = $&heldok"

* +-2 mV at the ends of the common-mode range
foreach cm 850m 1050m
  alter vcm dc = $cm
  tran 5p 46n
  let errors = 0
  let k = 0
  while k lt 10
    let tsample = 7.9n + 4n*k
    let qsample = -1
    meas tran qsample find v(q) at=$&tsample
    if qsample lt -0.5
      let errors = errors + 1
    else
      if (qsample gt 0.6) ne (expected[k] gt 0.5)
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  echo "decision_errors_cm_$cm = $&errors"
end
.endc

.end
