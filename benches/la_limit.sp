* Serlux la_limit: limited swing and saturation margins, 40 mV pp PRBS7 into the amplifier alone
.include models/next_stage.spice
.include stimuli/prbs7_40mv.spice

vdd vdd 0 {vdd}

* 100 uA chip reference with a 1 Mohm source resistance
.param iref=100u
ibias vdd ibias {iref}
rbias vdd ibias 1meg
xbias vdd 0 ibias vbn bias

* buffer output: 40 mV pp differential about 0.95 V, through its 190 ohm rppd loads and wiring
xstimulus stimulus prbs7_40mv
vcommon common 0 0.95
esourcep sourcep common stimulus 0 0.5
esourcen sourcen common stimulus 0 -0.5
xrsourcep sourcep bufp 0 rppd w=4u l=2.8u
xrsourcen sourcen bufn 0 rppd w=4u l=2.8u
cwbufp bufp 0 13f
cwbufn bufn 0 13f

xla vdd 0 bufp bufn outp outn vbn limiting_amp

* next stage and the slicer, clock held low
xload outp outn next_stage
xslicer vdd 0 outp outn clk_slice q qb slicer
vclock clk_slice 0 0

.control
* ngspice 45 saves the PSP device's vdss at every time point, so each margin is taken
* against the device's own vdss at that instant. A tail's hardly moves, a pair's follows its Vgs.
save stimulus outp outn xla.t1 xla.t2 xla.t3 xla.t4 xla.o1p xla.o1n xla.o2p xla.o2n xla.o3p xla.o3n
save @n.xla.xt1.nsg13_lv_nmos[vdss] @n.xla.xt2.nsg13_lv_nmos[vdss]
save @n.xla.xt3.nsg13_lv_nmos[vdss] @n.xla.xt4.nsg13_lv_nmos[vdss]
save @n.xla.xm1p.nsg13_lv_nmos[vdss] @n.xla.xm1n.nsg13_lv_nmos[vdss]
save @n.xla.xm2p.nsg13_lv_nmos[vdss] @n.xla.xm2n.nsg13_lv_nmos[vdss]
save @n.xla.xm3p.nsg13_lv_nmos[vdss] @n.xla.xm3n.nsg13_lv_nmos[vdss]
save @n.xla.xm4p.nsg13_lv_nmos[vdss] @n.xla.xm4n.nsg13_lv_nmos[vdss]

* pattern from 1 ns, settled by 4 ns, then one PRBS7 period
* A 5 ps step limit reads every figure within 1 mV of a 2 ps one, in two thirds of the time.
tran 2p 16.7n 0 5p

let t_end = time[length(time) - 1]
if t_end < 16.699e-9
    echo "la_limit: the transient stopped at $&t_end s"
    quit 1
end

* A failed meas keeps its old value, so every result starts at 10 V and is checked.
set results = ( outp_early outp_late outn_early outn_late ones zeros high low tail1 tail2 tail3 tail4 pair1 pair2 pair3 pair4 )
foreach result $results
    let $result = 10
end

* at rest before the pattern
meas tran outp_early avg v(outp) from=0.1n to=0.3n
meas tran outp_late avg v(outp) from=0.7n to=0.9n
meas tran outn_early avg v(outn) from=0.1n to=0.3n
meas tran outn_late avg v(outn) from=0.7n to=0.9n

* limited swing: mean output over the last 200 ps of the seven-ones run less that of the six-zeros run after it
* Both windows follow prbs7_40mv (seed 1 from 1 ns), which holds those runs from 13.0 to
* 13.7 ns and from 13.7 to 14.3 ns. Check the stimulus there if it is ever regenerated.
meas tran ones min v(stimulus) from=13.02n to=13.7n
meas tran zeros max v(stimulus) from=13.72n to=14.3n
let vout = v(outp) - v(outn)
meas tran high avg vout from=13.5n to=13.7n
meas tran low avg vout from=14.1n to=14.3n

* tail margins
let tail1_margin = v(xla.t1) - @n.xla.xt1.nsg13_lv_nmos[vdss]
let tail2_margin = v(xla.t2) - @n.xla.xt2.nsg13_lv_nmos[vdss]
let tail3_margin = v(xla.t3) - @n.xla.xt3.nsg13_lv_nmos[vdss]
let tail4_margin = v(xla.t4) - @n.xla.xt4.nsg13_lv_nmos[vdss]
meas tran tail1 min tail1_margin from=4n to=16.7n
meas tran tail2 min tail2_margin from=4n to=16.7n
meas tran tail3 min tail3_margin from=4n to=16.7n
meas tran tail4 min tail4_margin from=4n to=16.7n

* pair margins, the smaller side at each instant
let pair1p = v(xla.o1n) - v(xla.t1) - @n.xla.xm1p.nsg13_lv_nmos[vdss]
let pair1n = v(xla.o1p) - v(xla.t1) - @n.xla.xm1n.nsg13_lv_nmos[vdss]
let pair2p = v(xla.o2n) - v(xla.t2) - @n.xla.xm2p.nsg13_lv_nmos[vdss]
let pair2n = v(xla.o2p) - v(xla.t2) - @n.xla.xm2n.nsg13_lv_nmos[vdss]
let pair3p = v(xla.o3n) - v(xla.t3) - @n.xla.xm3p.nsg13_lv_nmos[vdss]
let pair3n = v(xla.o3p) - v(xla.t3) - @n.xla.xm3n.nsg13_lv_nmos[vdss]
let pair4p = v(outn) - v(xla.t4) - @n.xla.xm4p.nsg13_lv_nmos[vdss]
let pair4n = v(outp) - v(xla.t4) - @n.xla.xm4n.nsg13_lv_nmos[vdss]
let pair1_margin = min(pair1p, pair1n)
let pair2_margin = min(pair2p, pair2n)
let pair3_margin = min(pair3p, pair3n)
let pair4_margin = min(pair4p, pair4n)
meas tran pair1 min pair1_margin from=4n to=16.7n
meas tran pair2 min pair2_margin from=4n to=16.7n
meas tran pair3 min pair3_margin from=4n to=16.7n
meas tran pair4 min pair4_margin from=4n to=16.7n

foreach result $results
    if abs($result) > 5
        echo "la_limit: $result could not be measured"
        quit 1
    end
end

* An operating point that did not converge leaves the output moving before the pattern.
let la_rest_drift_mv = 1000*max(abs(outp_late - outp_early), abs(outn_late - outn_early))
if la_rest_drift_mv > 1
    echo "la_limit: the output drifted $&la_rest_drift_mv mV before the pattern"
    quit 1
end

if ones < 0.019 or zeros > -0.019
    echo "la_limit: the stimulus holds no long runs where the swing is read"
    quit 1
end

let la_swing_mv = 1000*(high - low)
let la_tail1_margin_mv = 1000*tail1
let la_tail2_margin_mv = 1000*tail2
let la_tail3_margin_mv = 1000*tail3
let la_tail4_margin_mv = 1000*tail4
let la_tail_margin_mv = min(min(la_tail1_margin_mv, la_tail2_margin_mv), min(la_tail3_margin_mv, la_tail4_margin_mv))
let la_pair1_margin_mv = 1000*pair1
let la_pair2_margin_mv = 1000*pair2
let la_pair3_margin_mv = 1000*pair3
let la_pair4_margin_mv = 1000*pair4
print la_swing_mv la_tail_margin_mv la_tail1_margin_mv la_tail2_margin_mv la_tail3_margin_mv la_tail4_margin_mv
print la_pair1_margin_mv la_pair2_margin_mv la_pair3_margin_mv la_pair4_margin_mv
.endc
.end
