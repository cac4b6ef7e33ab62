* Serlux la_offset: output offset of the limiting amplifier alone, no signal
.include models/next_stage.spice

vdd vdd 0 {vdd}

* 100 uA chip reference with a 1 Mohm source resistance
.param iref=100u
ibias vdd ibias {iref}
rbias vdd ibias 1meg
xbias vdd 0 ibias vbn bias

* buffer output at rest: its 190 ohm rppd loads at 0.95 V, and its wiring
vsourcep sourcep 0 0.95
vsourcen sourcen 0 0.95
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
op

* The 1.5 Mohm rhigh gate bias can settle at a false operating point far outside the
* supply, so every gate must lie between the rails before the offset is trusted.
foreach gate g1p g1n g2p g2n g3p g3n g4p g4n
    if v(xla.$gate) < 0 or v(xla.$gate) > v(vdd)
        echo "la_offset: xla.$gate sits outside the supply"
        quit 1
    end
end

let la_vos_mv = 1000*abs(v(outp) - v(outn))
print la_vos_mv
.endc
.end
