# Design failures

Each entry is a failure met while building Serlux, with its cause and the fix. Figures are from the schematic unless an entry says otherwise.

## Circuits

**Bias line at 7 mV.** The reference diode sat on vbn while the ibias pin connected to nothing, so every tail was off. Fix: the diode sits on ibias, and vbn follows through a 20 kohm and 0.6 pF filter.

**Offset loop with no gain.** The first error amplifier was one NMOS pair at the buffer's 0.97 V common mode with PMOS loads. Its pair kept only 0.16 V of Vds, where sg13_lv devices have little output resistance, and it gave 19 dB. The loop gain was near 1 and the low-frequency corner sat at 15 kHz instead of near 0.3 MHz. Fix: a divider drops the sensed common mode to 0.68 V, and the amplifier has two stages (about 55 dB).

**Canceller noise.** The canceller's second filter sat at 29 MHz and let its amplifier's noise reach the TIA inputs, 14% of the total noise power at tt. Fix: 470 kohm and 100 fF, near 3 MHz, still ten times the loop crossover.

**Sense resistor on the buffer output.** The kit lumps half of a resistor's substrate capacitance at each end, so the 1 Mohm rhigh put about 17 fF on each buffer output and held the buffer pole at 7.2 GHz. Fix: a 20 kohm head segment isolates the long resistor, as its distributed capacitance would in silicon. The pole moved to 9.2 GHz and the chain from 5.85 to 6.02 GHz at tt.

**rsil loads in the TIA.** Loads in rsil track RF, but at ss_hot they dropped the output common mode by 0.2 V and left the first tail with 0.07 V. Fix: rppd loads, with RF still in rsil.

**Bleeder noise.** Longer bleeders (l = 0.4 and 0.6 um) were tried to cut their gm. Their capacitance raised the peaking, and the noise rose from 2.03 to 2.10 and 2.26 uA at tt (decade grid, see below). Kept at l = 0.22 um.

## Benches

**Noise integral on a decade grid.** The noise figure moved with the number of points per decade (1.93, 2.03, 1.90 and 1.91 uA at tt for 20, 40, 100 and 200 points), because the last point of a decade grid does not fall on 7.5 GHz. Fix: a linear grid of 1 MHz steps that ends exactly at 7.5 GHz (1.89 uA).

**ngspice's noise total was nan.** On the linear grid ngspice's own inoise_total came out nan at ss_hot, with every spectrum point finite. Fix: the bench integrates the input-referred density itself with the trapezoid rule.
