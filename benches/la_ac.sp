* Serlux la_ac: limiting amplifier alone, from the buffer's output resistance to the next stage
.include models/next_stage.spice

vdd vdd 0 {vdd}

* 100 uA chip reference with a 1 Mohm source resistance
.param iref=100u
ibias vdd ibias {iref}
rbias vdd ibias 1meg
xbias vdd 0 ibias vbn bias

* buffer output: its 190 ohm rppd loads at its output common mode, and its wiring
vsourcep sourcep 0 dc 0.95 ac 0.5
vsourcen sourcen 0 dc 0.95 ac -0.5
xrsourcep sourcep bufp 0 rppd w=4u l=2.8u
xrsourcen sourcen bufn 0 rppd w=4u l=2.8u
cwbufp bufp 0 13f
cwbufn bufn 0 13f

* zero-volt sources read the current into the amplifier's input
vsensep bufp inp 0
vsensen bufn inn 0
xla vdd 0 inp inn outp outn vbn limiting_amp

* next stage and the slicer, clock held low
xload outp outn next_stage
xslicer vdd 0 outp outn clk_slice q qb slicer
vclock clk_slice 0 0

.control
ac dec 40 1k 30g
let gain = db(v(outp) - v(outn))
meas ac la_gain_db find gain at=100e6
let relative = gain - la_gain_db
let la_peaking_db = vecmax(real(relative))
meas ac f_high when relative=-3 fall=1 from=100e6 to=30e9
meas ac f_low when relative=-3 rise=1 from=1e3 to=100e6
let la_bw_ghz = f_high/1e9
let la_f_low_mhz = f_low/1e6

* input capacitance a side, from the input admittance at 5 GHz
let admittance = i(vsensep)/v(inp)
let capacitance = imag(admittance)/(2*pi*frequency)
meas ac input_capacitance find capacitance at=5e9
let la_input_ff = input_capacitance*1e15
print la_peaking_db la_bw_ghz la_f_low_mhz la_input_ff
wrdata la_ac.txt gain
.endc
.end
