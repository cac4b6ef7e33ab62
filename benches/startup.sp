* Serlux startup: supply and reference ramp up from 0 V, then a small photocurrent step
.include ../spice/rx_top.spice
.include models/photodiode.spice
.include models/next_stage.spice
.include quiet.sp

* supply and chip reference ramp together
vdd vdd 0 pwl(0 0 1u {vdd})
.param iref=100u
ibias vdd ibias pwl(0 0 1u {iref})
rbias vdd ibias 1meg
vpd vpd 0 {vpd}

* average light from the start, then 2 uA more at 30 us with a 20 ps edge
vopt opt 0 pwl(0 0.25 30u 0.25 30.00002u 0.29)

xdetector opt pd vpd photodiode
xdummy 0 pd_dummy vpd photodiode
xrx vdd 0 pd pd_dummy outp outn ibias itest test_en inj_p inj_n clk_slice q qb rx_top
xload outp outn next_stage

* Pulse edges after the step force time points every 10 to 25 ps. Without them the
* timestep grows past 1 ns while the TIA is still settling.
vgrid grid 0 pulse(0 1 30u 10p 10p 15p 50p)
rgrid grid 0 1k

* KLU solves the extracted TIA core's matrix several times faster. It is kept out of the
* noise bench, where it breaks .noise.
.option klu

.control
save xrx.bufp xrx.bufn outp outn xrx.xtia.t1 xrx.xtia.t2
tran 5n 30.004u
let vout = v(xrx.bufp) - v(xrx.bufn)
let limited = v(outp) - v(outn)

* output before the step, once the offset loop has settled, and 2 to 4 ns after it
meas tran at_25us find vout at=25u
meas tran before avg vout from=29.99u to=30u
meas tran after avg vout from=30.002u to=30.004u
meas tran tail1_v find v(xrx.xtia.t1) at=30u
meas tran tail2_v find v(xrx.xtia.t2) at=30u
* the limiting amplifier's output must have settled by the step as well
meas tran limited_25us find limited at=25u
meas tran limited_before avg limited from=29.99u to=30u
meas tran limited_after avg limited from=30.002u to=30.004u
let la_offset_mv = 1000*limited_before
let la_drift_mv = 1000*(limited_before - limited_25us)
let la_step_mv = 1000*(limited_after - limited_before)
let offset_mv = 1000*before
let drift_mv = 1000*(before - at_25us)
let zt = (after - before)/2e-6

* meas clips a window that runs past the end and still reports a value, so the run
* must have reached its end; a short run or a missing step prints 0 dBohm
let t_end = time[length(time) - 1]
let zt_dbohm = 0
if t_end < 30.0039e-6
  echo startup: the transient stopped at $&t_end s
else
  if zt > 0
    let zt_dbohm = 20*log10(zt)
  else
    echo startup: no positive output step
  end
end
print zt_dbohm offset_mv drift_mv tail1_v tail2_v la_offset_mv la_drift_mv la_step_mv
.endc
.end
