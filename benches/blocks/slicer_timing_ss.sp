* slicer decisions and clock-to-q at ss, 1.14 V, 85 C and 0 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/slicer.spice

.param vsup=1.14
.option method=gear reltol=1e-4
.temp 85

vdd vdd 0 {vsup}
vbench vbench 0 {vsup}

* clock and data as in slicer_decision.sp, without the stopped clock
vclk clkraw 0 pulse(0 {vsup} 2n 20p 20p 1.98n 4n)
xclkbuf clk clkraw vbench 0 sg13g2_buf_4
vpattern pattern 0 pwl(0 -10
+ 3.98n -10 4.02n 1 7.98n 1 8.02n -1 11.98n -1 12.02n 1
+ 15.98n 1 16.02n -1 19.98n -1 20.02n 1 23.98n 1 24.02n 1
+ 27.98n 1 28.02n -1 31.98n -1 32.02n -1 35.98n -1 36.02n 1
+ 39.98n 1 40.02n -1)
vamplitude amplitude 0 2m
bdiff diff 0 v = v(amplitude)*v(pattern)
vcm cm 0 0.95
binp inpsource 0 v = v(cm) + v(diff)/2
binn innsource 0 v = v(cm) - v(diff)/2
rsourcep inpsource inp 250
rsourcen innsource inn 250

xdut vdd 0 inp inn clk q qb slicer

xqload qbuffer q vbench 0 sg13g2_buf_1
xqbload qbbuffer qb vbench 0 sg13g2_buf_1
cwireq q 0 2f
cwireqb qb 0 2f

.control
compose expected values 1 0 1 0 1 1 0 0 1 0

foreach celsius 85 0
  option temp=$celsius
  foreach cm 850m 950m 1050m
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
    echo "decision_errors_{$celsius}c_cm_{$cm} = $&errors"

    meas tran tclkrise when v(clk)=0.57 rise=2
    meas tran tqrise when v(q)=0.57 rise=1 td=5n
    meas tran tclkfall when v(clk)=0.57 rise=3
    meas tran tqfall when v(q)=0.57 fall=1 td=9n
    let riseps = 1e12*(tqrise - tclkrise)
    let fallps = 1e12*(tqfall - tclkfall)
    echo "clk_to_q_rise_ps_{$celsius}c_cm_{$cm} = $&riseps"
    echo "clk_to_q_fall_ps_{$celsius}c_cm_{$cm} = $&fallps"
  end

  * 20 mV, the smallest test-mode signal
  alter vcm dc = 0.95
  alter vamplitude dc = 20m
  tran 5p 12n
  meas tran tclkrise when v(clk)=0.57 rise=2
  meas tran tqrise when v(q)=0.57 rise=1 td=5n
  meas tran tclkfall when v(clk)=0.57 rise=3
  meas tran tqfall when v(q)=0.57 fall=1 td=9n
  let riseps = 1e12*(tqrise - tclkrise)
  let fallps = 1e12*(tqfall - tclkfall)
  echo "clk_to_q_rise_20mv_ps_{$celsius}c = $&riseps"
  echo "clk_to_q_fall_20mv_ps_{$celsius}c = $&fallps"
  alter vamplitude dc = 2m
end
.endc

.end
