* Serlux receiver front end, top level
.subckt rx_top vdd vss pd pd_dummy outp outn ibias itest test_en inj_p inj_n clk_slice q qb

xbias vdd vss ibias vbn bias
xtia vdd vss pd pd_dummy tiap tian vbn adjp adjn tia
xbuffer vdd vss tiap tian bufp bufn vbn cml_buffer
xoffset vdd vss bufp bufn adjp adjn vbn dc_offset
xlimiter vdd vss bufp bufn outp outn vbn limiting_amp
* injp sinks from the dummy input, so inj_p high reads as light
xinjector vdd vss itest test_en inj_p inj_n pd_dummy pd test_injector
xslicer vdd vss outp outn clk_slice q qb slicer

* estimated wire loads: detector to TIA, TIA to buffer, buffer to limiting amplifier and canceller, limiting amplifier to slicer
cw1 pd vss 5f
cw2 pd_dummy vss 5f
cw3 tiap vss 3f
cw4 tian vss 3f
cw5 bufp vss 8f
cw6 bufn vss 8f
cw7 outp vss 8f $ limiting amplifier to the slicer and the output pins
cw8 outn vss 8f $ matches cw7
.ends rx_top
