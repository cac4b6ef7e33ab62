* Serlux dc_loop: offset loop gain with Tian probes on both sense lines
.include models/photodiode.spice
.include models/next_stage.spice
.include quiet.sp

vdd vdd 0 {vdd}
vpd vpd 0 {vpd}
xdetector opt pd vpd photodiode
xdummy 0 pd_dummy vpd photodiode
ibias vdd ibias 100u
rbias vdd ibias 1meg
vopt opt 0 dc 0.25

* the leaves wired as in rx_top, with the canceller's senp and senn on the probes
xbias vdd 0 ibias vbn bias
xtia vdd 0 pd pd_dummy tiap tian vbn adjp adjn tia
xbuffer vdd 0 tiap tian bufp bufn vbn cml_buffer
xoffset vdd 0 sense_p sense_n adjp adjn vbn dc_offset
xlimiter vdd 0 bufp bufn outp outn vbn limiting_amp
xinjector vdd 0 itest test_en inj_p inj_n pd_dummy pd test_injector
xslicer vdd 0 outp outn clk_slice q qb slicer
cw1 pd 0 5f
cw2 pd_dummy 0 5f
cw3 tiap 0 3f
cw4 tian 0 3f
cw5 bufp 0 8f
cw6 bufn 0 8f
cw7 outp 0 8f
cw8 outn 0 8f
xload outp outn next_stage

* probes: the source's positive side and the injected current face the canceller
vtian_p sense_p bufp dc 0 ac 0
itian_p 0 sense_p dc 0 ac 0
vtian_n sense_n bufn dc 0 ac 0
itian_n 0 sense_n dc 0 ac 0

.control
* differential drive by voltage
alter @vtian_p[acmag] = 1
alter @vtian_n[acmag] = 1
alter @vtian_n[acphase] = 180
ac dec 20 1 1g
let probe_v = (v(sense_p) - v(sense_n))/2
let probe_i = -(i(vtian_p) - i(vtian_n))/2
wrdata dc_loop_voltage.txt probe_v probe_i

* differential drive by current
alter @vtian_p[acmag] = 0
alter @vtian_n[acmag] = 0
alter @itian_p[acmag] = 1
alter @itian_n[acmag] = 1
alter @itian_n[acphase] = 180
ac dec 20 1 1g
let probe_v = (v(sense_p) - v(sense_n))/2
let probe_i = -(i(vtian_p) - i(vtian_n))/2
wrdata dc_loop_current.txt probe_v probe_i
.endc
.end
