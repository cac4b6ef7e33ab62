* Serlux inject: chain in test mode, each injector pin held alone against the idle split
.include ../spice/rx_top.spice
.include common.sp

* no light in test mode
vopt opt 0 dc 0

* 25 uA test reference with a 1 Mohm source resistance
itest vdd itest 25u
ritest vdd itest 1meg

* test enable held high, slicer clock held low
vtest test_source 0 dc {vdd}
xtest test_en test_source vdd 0 sg13g2_buf_2
vlow low 0 0
rclock clk_slice low 1k

* both switches on at the operating point, then inj_p alone from 5 ns and inj_n alone from 25 ns
vinj_p inj_p_source 0 pwl(0 {vdd} 25n {vdd} 25.03n 0)
vinj_n inj_n_source 0 pwl(0 {vdd} 5n {vdd} 5.03n 0 25n 0 25.03n {vdd})
xinj_p inj_p inj_p_source vdd 0 sg13g2_buf_2
xinj_n inj_n inj_n_source vdd 0 sg13g2_buf_2

* KLU solves the extracted TIA core's matrix several times faster. It is kept out of the
* noise bench, where it breaks .noise.
.option klu

.control
save xrx.bufp xrx.bufn
tran 10p 45n 0 100p
let vout = v(xrx.bufp) - v(xrx.bufn)

* The coupling capacitors and the offset canceller null a held level at DC, so each
* level is read at the end of its hold against the idle level just before the first edge.
* A failed meas keeps its old value, so every result starts at 10 V and is checked.
let start = 10
let idle = 10
let light = 10
let dark = 10
meas tran start avg vout from=0.2n to=1.2n
meas tran idle avg vout from=4n to=5n
meas tran light avg vout from=24n to=25n
meas tran dark avg vout from=44n to=45n

* meas clips a window that runs past the end, so the run must have reached it
let t_end = time[length(time) - 1]
if t_end < 44.999e-9
    echo "inject: the transient stopped at $&t_end s"
    quit 1
end
if abs(start) > 2 or abs(idle) > 2 or abs(light) > 2 or abs(dark) > 2
    echo "inject: a level could not be measured"
    quit 1
end

* The chain must be at rest before the first edge, which a failed operating point may not leave.
let idle_mv = 1000*idle
let idle_drift_mv = 1000*(idle - start)
if abs(idle_drift_mv) > 1
    echo "inject: the chain drifted $&idle_drift_mv mV before the first edge"
    quit 1
end

let light_mv = 1000*(light - idle)
let dark_mv = 1000*(idle - dark)
let swing_mv = light_mv
if dark_mv < light_mv
    let swing_mv = dark_mv
end
print idle_mv idle_drift_mv light_mv dark_mv swing_mv
.endc
.end
