# Design failures

Each entry is a failure met while building Serlux, with its cause and the fix. Figures are from the schematic unless an entry says otherwise.

## Circuits

**Bias line at 7 mV.** The reference diode sat on vbn while the ibias pin connected to nothing, so every tail was off. Fix: the diode sits on ibias, and vbn follows through a 20 kohm and 0.6 pF filter.

**Offset loop with no gain.** The first error amplifier was one NMOS pair at the buffer's 0.97 V common mode with PMOS loads. Its pair kept only 0.16 V of Vds, where sg13_lv devices have little output resistance, and it gave 19 dB. The loop gain was near 1 and the low-frequency corner sat at 15 kHz instead of near 0.3 MHz. Fix: a divider drops the sensed common mode to 0.68 V, and the amplifier has two stages (about 55 dB).

**Canceller noise.** The canceller's second filter sat at 29 MHz and let its amplifier's noise reach the TIA inputs, 14% of the total noise power at tt. Fix: 470 kohm and 100 fF, near 3 MHz, still ten times the loop crossover.

**Sense resistor on the buffer output.** The kit lumps half of a resistor's substrate capacitance at each end, so the 1 Mohm rhigh put about 17 fF on each buffer output and held the buffer pole at 7.2 GHz. Fix: a 20 kohm head segment isolates the long resistor, as its distributed capacitance would in silicon. The pole moved to 9.2 GHz and the chain from 5.85 to 6.02 GHz at tt.

**rsil loads in the TIA.** Loads in rsil track RF, but at ss_hot they dropped the output common mode by 0.2 V and left the first tail with 0.07 V. Fix in release 1: rppd loads, with RF still in rsil. Release 2 went back to rsil loads once the tails were in saturation (see Tails in triode below).

**Bleeder noise.** Longer bleeders (l = 0.4 and 0.6 um) were tried to cut their gm. Their capacitance raised the peaking, and the noise rose from 2.03 to 2.10 and 2.26 uA at tt (decade grid, see below). Kept at l = 0.22 um.

**Slicer on the buffer output.** Sized for 2.7 mV of offset sigma, the slicer's input pair presents 34 fF a pin in reset and 101 fF after a decision. Hung straight on the buffer output it cut the chain's bandwidth at ff_hot below 5 GHz (4.76 GHz). Fix: 6 kohm rppd in series with each slicer input, inside the slicer. The 0.6 ns RC settles within the 2 ns before each 250 MHz sample and keeps the kickback off the next stage.

**Slicer memory.** The StrongARM nodes first drove the NAND latch directly, and the latch's state-dependent load let the previous decision beat a 2 mV input. Fix: the nodes drive gates whose load does not depend on q, and each side sets the latch only while its own node is low and the other is high, since both nodes sag to about 0.45 V before they split.

**Slicer offset.** The first slicer had 10 mV of offset sigma, because the latch NMOS dominated while the pair's gain before the latch fired was only 1.4. The kit's mismatch model also carries a fixed 2 nm spread of l that does not shrink with area. Fix: a small tail, a 40/0.25 um pair, 12/0.6 um latch NMOS and 0.3 um latch PMOS (2.68 mV sigma over 30 samples at tt). With 30 samples the 95% upper bound on the true sigma is about 3.4 mV.

**Injector enable and tail.** An NMOS enable switch alone, with its source at the 0.54 V diode, passed only 18.7 uA. Fix: a transmission gate. 0.5 um steering switches left the tail's Vds 90 mV under the diode's and gave 24.1 uA. Fix: 1 um switches (24.9 uA).

**Tails in triode at the slow corners.** The first cut's tails were mirrored at 25 uA/um and l = 0.5 um, where the model's saturation voltage is 0.23 V at ss_cold, and the second tail sat at 0.08 V. The common-mode loop through RF read 0.72 at ss_hot and 0.86 at ss_cold. Fix: tails at about 4 uA/um and l = 0.25 um from a widened bias diode, a wider second pair and rsil loads (0.08 at ss_hot).

**Mirror ratio set by the finger width.** With the bias diode in 2 um fingers and the tails in 4 um fingers, the tails carried 14% more than the width ratio, and the first runs of the new TIA read margins 40 mV lower than the same sizes with matched fingers. Fix: every mirror of vbn uses the diode's finger width and length, and the widths were set for the currents wanted.

**Bleeders in triode.** At 0.2 to 0.3 V across them the PMOS bleeders sit below their saturation voltage at every corner, so their output conductance is about a third of I/V rather than near zero. They still raise the load above a plain resistor of the same drop. Their gate references were split per stage, since one diode could not set both currents.

**Neutralisation slips not seen by a passing row.** A neutralisation capacitor on the wrong drain, one or both of a pair, moved the bandwidth by 2 to 9% and the peaking by under 0.5 dB, which no met row catches. The planted circuit fault is therefore the buffer tail at a tenth of its width, which fails the transimpedance row.

**Offset loop near 40 degrees once the second stage was coupled.** The first coupled chain kept the canceller's two gain stages and its 20 uA steering tails. The loop gain was 34, and its second pole, the gate-bias network (Rb into Cc times 1 + A0), sat near 0.1 MHz, so the loop crossed at 100 to 190 kHz with 36 to 48 degrees (`dc_loop`, schematic) and the chain peaked 4 to 5 dB near 0.15 MHz. Fix: one error-amplifier stage, 3 uA steering tails into 20 kohm, 350 kohm of degeneration and a shorter Rb, which put the crossing at 44 to 72 kHz with 67 degrees or more.

**Steering tails set the output offset.** With 2 uA tails of 1 by 0.5 um, each tail's current mismatch lands on its own 20 kohm adj resistor, and the uncorrected offset reached about 26 mV sigma at the output. At a loop gain of 11 the worst of 30 samples read 9.0 mV against the 10 mV row. Fix: 3.2 by 4 um tails (6.4 mV at worst on the final schematic).

**Long steering tails carried five times their current.** A 4 by 2 um tail mirrored from vbn carried 10.7 uA where the width ratio gave 2 uA, and the drop on the adj resistors pulled the second-stage gates down until the second tail fell into triode (bandwidth 2.2 GHz at ss_cold). Fix: the tails' size was read from an operating point of the device alone, not from the ratio.

**Gate-bias resistors loading the limiting amplifier.** The first cut of the limiting amplifier copied the TIA's 1 um head segments onto its 1.5 Mohm gate-bias resistors. The kit lumps about 26 fF of such a resistor's body at each end, and behind 3 kohm of head that charge sat on each gate up to about 2 GHz, so each stage rolled off slowly from 0.5 GHz and the amplifier reached only 2.05 GHz at tt (`la_ac` on scratch copies of the schematic, as for every figure of this note). Fix: 20 um heads (about 60 kohm), which move the doublet under the band. The same stages then reached 3.2 GHz.

**Replica gate bias above the supply.** A replica like the TIA's, one pair device over a tail-density diode, puts the gates at the pair's Vgs (0.74 V at 40 uA/um, ss_hot) plus the diode's 0.36 V, 1.1 V, which the PMOS feed cannot reach at 1.14 V. Fix: the replica's lower device is a 10 kohm rppd, which stands for the tail's Vds at 0.25 V. The gates then sit at 0.99 to 1.01 V, and every tail keeps 60 mV or more at every corner at balance and at the limited peak.

**Neutralising the limiting amplifier's first pair.** Cross-coupled capacitors on the first pair raised its input capacitance at 5 GHz instead of lowering it, because the stage's own gain has rolled off and turned in phase there, and the buffer then peaked 0.2 dB more. The first pair is left without them. On the later stages 2.5 times Cgd peaked the amplifier 3.4 dB near 2.4 GHz at ss_cold and 4 times peaked it 10 to 17 dB, so they carry 1.8 times.

**Limiting amplifier eye closed at ss_hot.** Stages at 39 to 40 uA/um met the 24 dB gain row at every corner but closed the eye at the limiting amplifier's output at ss_hot (-57 mV, 0.18 UI; the amplifier's schematic alone driven by the buffer waveform of an `eye` run with the TIA core extracted, scratch decks). Their swings were far larger than the next stage needs and the long runs were not limited until the output stage, so the isolated bits came out late and small. Fix: the second and third stages at 58 to 59 uA/um with smaller loads (64 mV and 0.52 UI at ss_hot), at the cost of the gain row at ss_hot and ff_hot (see Rows still missed).

**Chain peaking rose when the slicer left the buffer output.** The slicer's 6 kohm input isolation put a frequency-dependent damping on the buffer output (about 0.15 mS near 3 GHz and some 30 fF below 1 GHz). With the slicer on the limiting amplifier's output the chain peaked 1.905 dB at ss_hot against 1.845 dB, with the bandwidth unchanged. Four remedies were tried with `ac` at the five corners, TIA core extracted, on scratch copies of the schematics. The same 6 kohm and 35 fF kept on the buffer output gave 1.67 dB at ss_hot, and with 12 kohm 1.79 dB, but the bandwidth fell 0.4 to 1.4%. A series resistor of 300 ohm to 1 kohm at the amplifier's input damped it as well but took the amplifier from 3.25 to 2.5 to 2.8 GHz. A neutralised first pair raised the peaking, and a faster buffer with the damping brought the bandwidth back and the peaking up with it. Since the bandwidth rows may not fall, none was kept, and the peaking stays 0.02 to 0.10 dB above release 4's, inside its 2 dB row (listed as open).

**Limiting amplifier with the reference at 120 uA.** Every tail mirrors the chip's reference and every load is a fixed rppd, so each drop grows with the reference. At 120 uA the first tail keeps 42 mV at balance at ss_hot and the worst 41 mV at the limited peak, and at ff_hot the second and third pairs fall into triode and the limited swing drops to 355 mV (`make references` on 29ae4e7, schematic). A four times wider PMOS feed for the replicas raised the gates to 1.05 V and the tails to 72 mV, but it took the pairs under saturation and the swing at ss_hot from 511 to 378 mV, so it was not kept. Not fixed in this release: loads or tails that track the reference are the lever.

**Peaking over 2 dB with slow devices at the high supply.** With slow devices and wcs passives at 1.26 V and 85 C the chain peaked 2.008 dB, over the 2 dB row, where ss_hot (1.14 V) read 1.905 dB (`ac`, TIA core extracted, netlists of 9ce614f). At 1.14 V the first tail sits near its saturation edge, and at 1.26 V every tail carries more, so the core gain rose and the loop's damping fell. No bench had caught it, because the locked corners pair slow devices only with 1.14 V and fast devices only with 1.26 V, and the crossed corners of `make crossed` crossed the passives, not the supply. Fix: six rows in `signoff/serlux.toml` run `ac` and `noise` with slow devices at 1.26 V and fast devices at 1.14 V, at 0 and 85 C, and the damping is set for the tails at full current. The first-stage loads went from 4.6 to 4.3 um, which moves the amplifier's slowest pole up and its gain down, and RF from 59 to 57.5 um gives the bandwidth back. The worst point now reads 1.870 dB and every corner's bandwidth rose by 0.01 to 0.06 GHz (signoff run of 0a4550c). Three other changes were tried first and left out (`signoff sim` of `ac` on scratch copies of the netlists of 9ce614f, each drawn and extracted again, not kept). The loads alone at 4.4 um (1.897 dB) took 0.02 to 0.03 GHz off the bandwidth at tt, ss_hot and ss_cold. A wider first tail (1720 um) took ff_cold from 4.753 to 4.715 GHz, and with 4.4 um loads and narrower second bleeders it kept every corner's bandwidth but left the first tail 37 mV and the buffer's tail 49 mV at ss_hot (`stages`, schematic). A replica feed twice as wide raised the peaking at both supplies and left the supply's share of it at 0.10 dB.

## Controller

**Clock on an adc_bridge window.** A 0.5 to 0.7 V window put x on clk, which Icarus took as two rising edges. Fix: equal thresholds at 0.6 V.

**Invisible end of the static step.** The PRBS seed 7'h7F starts with seven ones, so the step's end did not show on the pins. Fix: seed 7'h11.

**Controller in Icarus.** `$isunknown` on a concatenation of nets returned true wrongly in Icarus 13. Fix: the bench tests `(^v) === 1'bx`. Icarus also refused a ternary of enum values assigned to an enum. Fix: an explicit `state_t'()` cast. `$finish` printed a line after the summary. Fix: `$stop(0)` and `$finish(0)` under `vvp -N`.

**Slow controller deck.** The first d_cosim smoke deck took 372 s with a 10 ps step and a long standard-cell loop. Fix: a 500 ps step limit and a loop of one gate and one flop (28 s).

**Setup at the slow corner after routing.** The first pass of the controller through the stock OpenROAD flow routed clean but missed setup by 0.98 ns at the slow Liberty corner. `slice` comes from the slicer's falling-edge decision and arrives 3.7 ns into the cycle, and the RTL compared it and counted in the same cycle. Denser floorplans gained 0.2 ns. Fix: `slice` is registered at the controller's input, the history is one bit longer so the latency range is unchanged, and the latency is chosen in pairs. Slow setup is now +0.25 ns.

## Benches

**Noise integral on a decade grid.** The noise figure moved with the number of points per decade (1.93, 2.03, 1.90 and 1.91 uA at tt for 20, 40, 100 and 200 points), because the last point of a decade grid does not fall on 7.5 GHz. Fix: a linear grid of 1 MHz steps that ends exactly at 7.5 GHz (1.89 uA).

**A missing node passed the noise bench.** ngspice's noise analysis takes a missing output node as ground without an error, so a broken netlist read a small noise and would pass. Fix: the bench takes an operating point and reads v(outp) - v(outn) first, which fails on a missing node (caught by the bench's measurement tests).

**Bandwidth from the last crossing.** `ac` took the last -3 dB crossing, which reads a response that dips and recovers as wide. It also searched for peaking from 100 MHz up and missed the offset loop's bump. Fix: the first crossing, and peaking from 10 kHz (both caught by the measurement tests).

**Scan word read as zero.** In the ngspice control language `>` inside `let` is output redirection, and vectors defined before `linearize` are gone in its new plot. The first testmode read gave a word of 0, which would have printed errors = 0. Fix: `gt`, the first sample time carried in a `set` variable, and a run that prints nothing unless bits = 127.

**A missing vvp let the run go on.** d_cosim only prints "Unable to open input file" and the outputs stay stuck. Fix: the deck stops with an error when done never rises.

**ngspice's noise total was nan.** On the linear grid ngspice's own inoise_total came out nan at ss_hot, with every spectrum point finite. Fix: the bench integrates the input-referred density itself with the trapezoid rule.

**Low-frequency bump of the offset loop.** Once `ac` counted peaking from 10 kHz up (it had started at 100 MHz, see the measurement tests), the offset loop showed a 1.5 dB bump near 1 MHz at tt. The amplifier's two internal poles near 3 to 4 MHz sat too close to the 0.26 MHz crossover. Fix: 15 pF in place of 5.4 pF across the sense lines, which moves the crossover to 0.11 MHz and the bump to 0.65 dB.

**Peaking at ss_cold.** At ss_cold the second tail had 0.08 V and the chain peaked 2.02 dB at 4.5 GHz. A wider second pair fixed the peaking but raised the noise at ss_hot from 2.26 to 2.40 uA, and more bleed current cut the ss_hot bandwidth to 4.69 GHz. Fix: the second-stage neutralisation capacitors went from 4 to 3.7 um (1.83 dB at ss_cold), and to 3.5 um once the slicer's isolation uncovered more of the TIA's peaking (1.91 dB).

**Operating-point messages in the loop bench.** The first `tia_loop` run stopped on "singular matrix", which every chain run prints before gmin stepping, `ac` included. Fix: only "failed" and the other error words stop the run.

**`meas avg` outside its data.** A window that runs past the end of a transient is clipped and still returns a value, and a window with fewer than two time points fails with "out of interval". Fix: `startup` checks that the run reached its end, and a pulse source provides time points after the step.

**A PULSE that set no time points.** A pulse with zero width and rise plus fall equal to its period placed no breakpoints. Fix: 10 ps edges, 15 ps width and a 50 ps period.

**Noise from the exploration grid.** Design searches integrated the noise from 25 MHz on 300 points and read 1.91 to 1.93 uA where the `noise` bench read 1.99 to 2.08 uA. Part was the grid and part the finger-width effect above. Fix: every figure quoted in the notes is from the benches.

**Offset fault voided the run.** A fault with the canceller's sense lines swapped latched the chain, so `ac` found no low-frequency corner and signoff voided the run instead of failing a row. It was not kept.

**Test-mode run time.** With any XSPICE device in the circuit, ngspice lowers trtol to 1 for the whole circuit, which halves the time step. A coarser step limit alone changed nothing. Fix: `set xtrtol=7` in the bench. The slicer input at every sampling instant agreed within 8 uV of the trtol-1 run.

**Injector fault stopped at ff_cold.** The first injector fault left the injector outputs on new floating nets. At ff_cold ngspice stopped with "timestep too small" at node pd, which signoff counts as no catch. Fix: the fault wires both injector outputs to the dummy input, with no floating net (63 errors at tt and ff_cold).

**Eye on the extracted core.** The extracted TIA netlist holds 548 transistor instances against 24 in the schematic, and the `eye` bench with a 1 ps step limit took about 10 minutes a corner and 25 at ss_hot. Fix: a 2 ps limit, which read the eye within 0.2% of 1 ps on the schematic.

**`make eye` stopped on a missed row.** `signoff sim` exits 1 when a row is missed, and with the limiting amplifier's eye height under its row `make eye` stopped before it drew the plots. `make plots` had stopped the same way on the bandwidth row since release 2. Fix: both targets go on after the simulation and fail only where no run wrote the data to plot, since `signoff sim` empties its folder first. `make references` runs every reference and then returns the status.

## Rows still missed

**Bandwidth (5 GHz at every corner).** Release 1 reached 4.88 GHz at ss_hot with its tails in triode. Three attempts were recorded then.

1. Hand design with rsil loads and no neutralisation. The TIA alone with the detector reached 4.0 to 4.8 GHz at tt, and the output common mode fell too far at ss_hot.
2. rppd loads, cmim neutralisation on both stages and a search over the stage sizes at tt on the whole chain. The chain reached 5.92 GHz at tt and 4.77 GHz at ss_hot.
3. A search over 16 sizes that scored tt, ss_hot, ss_cold and ff_cold at once. Its best ss_hot figure was 4.94 GHz, with 1.6 dB of peaking at ss_cold.

Release 2 put every tail at least 50 mV above its saturation voltage (the common-mode loop row), and three more attempts were made under that constraint.

4. A search over 20 sizes, the tail density and the buffer, with all five corners and test mode scored at once. With the noise held near 1.92 uA the best minimum bandwidth was about 4.0 GHz, and with the noise let go to 2.1 uA it reached 4.9 GHz. These were exploration runs, with the noise integrated from 25 MHz.
5. Current scaled by 1.3 in every stage at the same densities. The bandwidth fell from 4.04 to 3.89 GHz, because the device capacitance grew with the current.
6. A faster buffer (215 ohm loads on 3 mA) and a narrower second pair. The schematic reached 4.18 GHz at ss_hot and 4.46 GHz at ff_cold.

In release 3 one more lever was tried on the extracted core, after the model's fit showed a core gain near 3.8, so that RF sets most of the input pole.

7. Shorter feedback resistors, drawn again with the core (`signoff sim` of `ac` and `noise` on a scratch copy). At 42 um (about 600 ohm) the chain reached 4.40 GHz at ss_hot and 4.97 GHz at ff_cold, with 57.3 dBohm at ff_cold, and the noise rose to 2.15 uA at ss_hot and 1.99 uA at tt. At 48 um it reached 4.16 GHz at ss_hot with 2.13 uA. At 30 um (half) tt reached 5.42 GHz, but the transimpedance fell to 54.3 dBohm at ff_cold, under its row. Bandwidth bought this way costs the noise row, which already fails at ss_hot, and the transimpedance row before the bandwidth row is met. RF stays at 60 um.

The second tail's headroom needs a wide second pair, whose gate capacitance holds the first stage's pole near 3.4 GHz at ss_hot. The stages reach 9 to 13 GHz of gain-bandwidth, against the 22 GHz of the plan. The row is out of reach in this topology at 1.14 V with the tails in saturation.

Release 4 AC-coupled the second stage and biased it from a replica, so the second tail no longer depends on drop1, and aimed at 5.8 GHz at ss_hot on the schematic with 15 fF of plate load on each gate, noise under 1.75 uA, and every tail and the first pair 50 mV above saturation. Four attempts were made on the schematic, each scored at all five corners with `ac`, `noise` and `stages` through `signoff sim` on scratch copies of the netlists, which are not kept.

8. The coupled core as first sized: first loads of 360 ohm rsil, second loads of 200 ohm, RF of 715 ohm and a 40 um second pair. It reached 4.45 to 5.10 GHz with 1.55 to 1.96 uA of noise. The first pair kept only 24 mV at ff_hot, where rsil's rise with temperature takes d1 down while Vgs1 is smallest. With rppd first loads the pair's margin became 57 mV or more at every corner.
9. A search over 13 sizes (both stages, tails, bleeders, RF, the buffer and a level shift into the inputs) with the noise held at 1.75 uA and the peaking at 1.4 dB. Its best point reached 4.86 to 5.40 GHz with 1.54 to 1.77 uA, but the first tail and the buffer's tail both sat at 0 mV at ss_hot, where the output common mode had fallen to 0.84 V.
10. The same search with every margin held at 50 mV. It went to a wider first pair and a PMOS level shift of about 30 mV into the inputs, and reached only 4.1 to 4.2 GHz with 1.97 uA, because the level shift's noise and the wider pair's capacitance cost more than the headroom gave.
11. The bias density lowered (2 uA/um in every tail, later 2.5 uA/um), which gave the first tail and the buffer's tail 20 to 28 mV at ss_hot, then lower buffer loads (190 ohm) and a larger input neutralisation (8.6 fF). The schematic reached 4.66 to 5.13 GHz with 1.50 to 1.81 uA and every margin at 45 mV or more. This is the design kept. With xn1 at 3 um it reached 4.69 GHz at ss_hot and ff_hot, but the peaking at ss_hot rose to 1.8 dB before any wiring.

The coupling gained about 0.5 GHz over release 3 on the schematic, and a little more came from the buffer. The chain is still short of 5 GHz at ss_hot and ff_hot on the schematic, so the row stays open. Release 3's limit, the second tail's headroom, is gone, and the first tail and the buffer's tail, which sit at the output common mode less a Vgs, now set how far drop2 and the core gain can go.

Release 4 ended with these eleven attempts, and the lock now holds `bandwidth` and `tia_bandwidth` out of reach with three attempts' records each. Both rows still fail and are printed with their best figures (4.15 GHz at ss_hot to 4.75 GHz at ff_cold for the chain, 4.29 GHz at ss_hot for the core alone, both extracted). The limiting amplifier of release 5 sits behind the buffer and leaves both unchanged.

**Limiting amplifier (gain 24 dB and bandwidth 5 GHz at every corner, eye at its output 200 mV and 0.55 UI).** The plan asks for three 8 dB stages and an output stage near unity at about 25 GHz of gain-bandwidth each. Five attempts were scored with `la_ac` at the five corners, and attempts 3 to 5 also on the eye, with the amplifier alone driven by the buffer waveform of the chain's `eye` run at tt and ss_hot (scratch decks, not kept).

1. First cut: pairs of 12, 20, 30 and 16 um at about 42 uA/um, tapered towards the output, neutralised at twice Cgd, 1 um head segments. 18.4 dB and 2.05 GHz at tt, 1.92 GHz at ss_hot. The gate-bias resistors' end capacitance held the stages back (see Circuits).
2. 20 um head segments and equal 14 um gain stages. 21 dB and 3.2 GHz at tt, 3.0 GHz at ss_hot. More current at the same widths gave 3.9 GHz but only 19.7 dB, since each stage's gain is its gm/Id times its drop, less about 18% for the pair's output conductance.
3. 8.5 mA, pairs of 10, 28, 36 and 33 um at about 40 uA/um, neutralised at 2.2 times Cgd. 24.5 to 30 dB and 3.16 to 3.25 GHz, with every tail 60 mV or more above saturation at the limited peak. A coordinate search over 13 sizes found no better point, 0.5 pF couplings reached 3.37 GHz but put the low corner at 0.52 MHz at ff_hot, and 2.5 times Cgd reached 3.5 GHz with 3.4 dB of peaking at ss_cold. The eye at its output was 92 mV and 0.56 UI at tt and closed at ss_hot.
4. Capacitive degeneration on the first three stages (split tails, a resistor and capacitor between the sources) lowered the gain by 4 to 6 dB and raised the bandwidth by only 4 to 9%, with no better eye. PMOS bleeders on the second and third stages, tried as ideal current sources with an estimate of their drain capacitance, gave 29 dB at 2.96 GHz and a smaller eye at ss_hot.
5. Kept: pairs of 8, 22, 26 and 22 um, the middle two at 58 to 59 uA/um, 8.4 mA in the tails at tt. 21.2 to 27.1 dB, 3.16 to 3.33 GHz, eye 64 to 184 mV and 0.52 to 0.90 UI (`la_ac`, `eye` with the TIA core extracted, schematic amplifier).

The stages reach 11 to 18 GHz of gain-bandwidth (`stages`, schematic). A stage's gain is bounded by its drop, which may be at most about 0.44 V at 1.14 V if its tail is to keep 50 mV when the stage is switched, and the gain-bandwidth by the device, whose Cgd is a third of its gate capacitance. A behavioural check with four ideal limiting stages of one pole each, on the same ss_hot buffer waveform, gave 86 mV and 0.54 UI with poles at this amplifier's 4.2 to 4.7 GHz and 218 mV and 0.62 UI with 8 GHz poles, so the eye rows need about 22 GHz a stage. The lines stay open with their best figures, and the design that met the gain row everywhere is not kept, because its eye closed at ss_hot.

**Noise (2 uA at every corner, extracted).** On the schematic the chain meets the row at every corner. The drawn core adds about 14 fF to each input and 35 fF to each first-stage drain, and adding those capacitors to the schematic showed that the inputs cost 0.12 uA and the drains 0.07 uA at ss_hot. Three attempts are recorded for release 1 (the canceller's second pole, longer bleeders, a wider second pair). In release 2 the sizes were chosen for noise first (see bandwidth, attempt 4), the canceller's degeneration was doubled, and the layout was redrawn to cut the input and drain wiring.

## Long runs and overload

**PRBS31 eye with noise closed at ss_hot.** The model's first 2^20 bits of PRBS31 with the white noise estimate read 15 errors at ss_hot (-3.91 mV) and 2 at ff_hot (`make model-prbs31` on commit 6b8fbb8), where PRBS15 had kept 1.15 and 6.19 mV. No row judges this run. The cause is 25 uA peak to peak against 1.88 uA rms of input noise, with the intersymbol interference of a 4.15 GHz chain on top, so the fix is the bandwidth row's. It was not made in this release.

**Overload point just above the nominal average.** The eye at ss_hot fell under 0.6 UI at 19 uA of average photocurrent (`make overload`, extracted core). The height held, but the average's current through RF reaches the output through the second stage's load, and the canceller divides it by only about 8 (its DC loop gain plus one), which leaves 57 uV of output offset per microampere. The ss_hot eye's 0.616 UI at nominal leaves little for it. Read at the output's mean level the eye stays 0.64 to 0.69 UI wide up to 100 uA. More DC gain in the canceller would move the point, at the cost of the `dc_loop` margin, which sits at 73 to 87 degrees. It was not made in this release.

## Layout

**vbp shorted to vdd.** The end boxes of the Metal1 tabs on the vbp track touched the ntap1's Metal1, and LVS found vbp on vdd. Fix: the tie moved up and the end boxes were dropped.

**Floating gates on one-finger devices.** The gate straps of xpr and the dummies got no contact. Fix: at least one contact, centred on the strap.

**pSD spacing between PMOS units.** Units 0.6 um apart broke pSD.b. Fix: a 0.8 um gap.

**Open neutralisation capacitor.** The TopMetal1 link only touched the edge of the left capacitor's top plate, so d1n and d1p were open at xn2a and xn2b, and the link left a TopMetal1 notch. Fix: the link overlaps to the plate's centre and covers the via pad.

**Minimum metal area.** Short Metal2 to Metal4 track pieces and vias with one end free broke the minimum-area rules. Fix: minimum lengths and patches.

**Wiring on the inputs.** With both inputs run to both resistor columns, inp and inn shared 8 fF, and the drawn first-cut core lost 1.1 GHz at tt (6.44 to 5.33 GHz in `tia_ac`). Fix: each input runs to one column only (2.4 fF) and the row tracks sit on a 0.9 um pitch, which brought ss_hot from 4.22 to 4.45 GHz.

**First-stage loads on the well tie.** The rsil heads of xr1a and xr1b landed on the well tie's active area, which failed Cnt.j and shorted d1n and d1p to vdd in LVS. Fix: the load row sits 1.2 um plus half the resistor width above the last bleeder track.

**Reference fingers off the grid.** 6.8 um in three fingers is not on the 5 nm grid. Fix: the finger count is picked so each finger is on the 10 nm grid (four of 1.7 um), and the schematic now names the same fingers.

**Narrow TopMetal1 on small capacitors.** A TopMetal1 bar cut at the capacitor's centre left a 1.26 um stub of the cell's own top plate (TM1.a), and a 1.2 um or 1.7 um capacitor's own TopMetal1 is narrower than the rule. Fix: the bar covers the whole cell, and the input neutralisation is no smaller than 1.7 um.

**Substrate tie too far from the references.** xnr1 and xnr2 sat more than 20 um from a tie (LU.b). The new tie under the second stage then touched the well (NW.f) and shorted vbp1 and vbp2 to vss through its Metal1. Fix: the first bleeder row moved up 1 um.

**Second pair's outer ends too far from a tie.** The outer end of xm2b lay about 24 um from the only tie in its row, which covered the replica alone. LU.b asks every part of N+ active to be within 20 um of a tie. The kit's deck, which `signoff run` uses, passes an active shape when any part of it is that near, so it found nothing. Fix: the tie is centred on the axis and reaches to 19 um along the row from each outer end of the pair. It is drawn 0.5 um long, so its Metal1 keeps 0.5 um from the outputs' Metal4 and Metal5 just above it, and outp and outn carry no more wiring than before (0.003 and 0.004 fF less, extracted, `signoff run signoff/tia.toml --only pex` on 3bbda79 and on the commit of this fix).

**A stale GDS measured.** When the layout script stopped on an error, the old `build/layout/tia.gds` stayed, and an extraction right after it measured the old core. Fix: `make layout` removes the GDS first.

**Wiring on the inputs and drains.** The first drawing of the redesigned core had 13.5 and 14.6 fF on the inputs and about 34 fF on each first-stage drain, which took the extracted noise at ss_hot to 2.21 uA. Fix: the input pair's rows face each other with the inputs and the feedback resistors' input ends in a band between them, and the drains cross the fingers in Metal2 (7.8 fF on each input, 24.8 fF on each drain). The core grew to 125 by 65 um, past the plan's 80 by 80 um.

**Neutralisation set on the schematic peaked once drawn.** The schematic search had put 8.6 fF on the input pair and 14 fF on the second pair. The drawn core peaked 2.36 dB at ss_hot, over the 2 dB row, where the schematic had read 1.33 dB. Fix: both retuned on the extracted netlist to 4.4 fF, the smallest the TopMetal1 rule allows, which left 1.82 dB at ss_hot and cost about 0.05 GHz.

**Twenty minutes of test mode.** With the tails doubled in width at 4 um fingers, the extracted core held 937 NMOS, because Magic lists every finger as a device, and `testmode` took 20 minutes a corner, with the spec check at 29 minutes. Fix: the bias diode and every tail in 10 um fingers, with the small mirrors resized for the currents they had.

**Common-mode loop over its row on the drawn core.** At 2 uA/um the tails' drain capacitance held the tail impedance low at 2 to 3 GHz, where each stage's common-mode gain then approaches its differential gain. The drawn core read 0.41 to 0.54 against the 0.5 row (CI run of 508069b), with 0.31 to 0.40 on the schematic. A larger second-stage neutralisation gave only 0.52. Fix: 2.5 uA/um (0.31 to 0.41 drawn), which gave back about 8 mV of the first tail's margin at ss_hot.

**Two ways to shrink the tails that did not work.** To lower the tails' capacitance, the second tail was given its gate from the replica's diode at 4 uA/um, and in another try the first and second tails went to l = 0.13 um at the same W/L. The first let the second tail's current follow the replica with a different finger width, and the common-mode loop rose to 1.2 at ff_hot. The second carried far more current than the l = 0.25 um diode set, and the chain fell to 2 GHz (`signoff sim` on scratch copies). Fix: the density went back from 2 to 2.5 uA/um for every tail.

**Mirror currents after the finger change.** Moving the bias diode and tails from 4 to 10 um fingers left the tails within 5% but cut the small mirrors in 2 um fingers or single fingers by up to 30% (bleeders 0.32 instead of 0.46 mA), and the first pair's margin at ff_hot fell to 41 mV. Fix: the small mirrors were resized from an operating point of the chain.

## Bench models and block benches

**Detector responsivity sign.** Taken from the magnitude, the responsivity could not see a reversed photocurrent. Fix: the real part at 1 kHz, and a DC sign check in the test.

**Stimulus file.** ngspice 45 rejects `pwl file=`, and the XSPICE file source sets no breakpoints, so the time step skipped the ramp corners. Fix: each stimulus is a generated subcircuit with one PWL source.

**Closed-eye test.** A closed eye built from interference by the previous bit read +2 mV, because the pattern search found an open eye one bit later. Fix: the closed eye uses seeded random interference, and the one-bit latency case has its own test.

**Noise plots in ngspice.** A one-point `.noise` sweep returned scalars that could not be indexed, and after `noise` the current plot is the integrated one, so printing the spectrum printed nothing. Fix: at least two points, and `setplot noise1` before reading the spectrum.

**Slicer offset search.** `alterparam` with `reset` redrew the mismatch sample, and a `meas` at the stop time failed and kept its old value, so the bisection drifted to the window's edge. Fix: the input moves with `alter` on a source, it is sampled before the stop time, and any failed measure stops the run. A low q reads a few uV below zero, so the failed-measure test compares against -0.5.

**Slicer static current.** Read 14 ns after the clock stopped, it showed 114 nA, which was the tail node still charging. Fix: it is read 1 us later (1.9 nA).

**Injector bench source.** An ideal itest source drove the pin far above the rail once en cut the diode. Fix: the block bench's source has 50 mV of compliance, and the chain benches with test mode off leave the test reference off.

**Control-script names.** A `foreach` variable named temp collided with the temp option. Fix: renamed. `let` results live in each analysis's own plot and are gone after the next one. Fix: each figure is printed right after its analysis.


**Sparse's pivots on the drawn core.** With the coupled core drawn, one operating point at ss_hot took 73 s and the 7500-point noise sweep ran for over half an hour, because Sparse refactored into a nearly dense matrix at every frequency. Its pivot threshold decides this, and the effect moved from corner to corner: pivrel at 1e-5 cured ss_hot and made ff_cold take 120 s. Fix: pivrel at 1e-2 in every configuration's options, which gave 5 to 6 s at both corners and the same figures to six digits. KLU, which the transient benches use, has no `.noise`.

## Real-number model

**Offset loop fitted with three poles.** The first fit of the canceller, three real poles from 1 kHz to 3 MHz, held at tt but gave complex or right-half-plane poles at the other four corners. Above about 1 MHz the loop gain is well under one, and the sink's own output admittance and the loop's zeros take over the measured ratio. Fix: two real poles fitted from 1 kHz to 1 MHz, within 3 to 6% at every corner, with the fit refused past 20%.

**Wander read from the peaking.** The first wander figure compared the third bit of each identical run with its last. It read 2.6 mV over 72 bits at tt, most of it the peaking's overshoot at the start of the run, and the delay estimate took the first shift that matched, which put the last sample on the next edge. Fix: the droop is read from the 16th bit to the 8th bit from the end, and the delay is the middle of the shifts that match best. It now reads 2 uV over 72 bits.

**Latency choice in Icarus.** Choosing the latency from constant selects of the training counters inside `always_comb` made Icarus 13 print "constant selects in always_* processes are not fully supported". Fix: the distances go into a local array first.

## CI: a planted fault no longer applied

The CI run after release 2's last commits failed in the faults check, because
`buffer_tail_short.patch` still carried the buffer tail's old comment and its one hunk
was refused. The patch was remade against the present `spice/cml_buffer.spice`, and
`tests/test_fault_patches.py` now dry-runs every patch under `tests/faults/` in the
unit tests, so a stale patch fails in the first two minutes of CI.

## CI: two drawings of the core at once

The CI run of b8c887c failed in the faults check: the build of `feedback_half_length`
(`make layout` in its copy) stopped with exit 1 while `coupling_small` drew its own core
beside it. Two drawings started together on this machine reproduced it once in six
tries: the kit's PCell library writes each preprocessed PCell module to the temporary
folder under a fixed name (`bondpad_code_pre.py` and others) and removes it after the
import, so the second process found its file already gone. Fix: `layout/tia.py` gives
the library a temporary folder of its own before the import. Eight more pairs of
concurrent drawings then all wrote their GDS, and the core's geometry is unchanged
(KLayout's layout comparison reads the two GDS as equal).

## CI: a run over 30 minutes

Four clean-clone runs of `.ci/run` on the same circuit took 22.7, 28.8, 26.5 and 30.3
minutes with identical figures. The `testmode` deck set the spread: 700 s a corner in the
fastest run and about 1000 s in the slowest, on a loaded machine, and it starts only after
the `ac`, `eye` and `noise` runs. Fix: the deck sets ngspice's default reltol of 1e-3 in
place of the configuration's 1e-4. With the TIA core extracted the errors, ones, sign and
done time were unchanged at tt, ss_hot and ff_cold, and the tt run took 419 s against 905 s.

## CI: signoff stopped on the locked out_of_reach records

The first whole `signoff run signoff/serlux.toml` after the lock was copied again ended SIGNOFF FAIL. signoff 1.6c reads each `out_of_reach` entry of a row as the path of a record file, and the lock's bandwidth row gives three sentences, two of them longer than a file name may be (267 and 355 bytes). The stat of such a path raises OSError 36, which signoff does not catch, so its whole spec check ended "signoff itself failed" and its faults check refused every fault aimed at spec. `signoff/tia.toml`, whose entries are shorter, only reports a missing file on its pending row. The lock cannot be edited here, so the item is pending with a reason that starts with "tool:", `scripts/row_gate.py` holds the statuses that signoff writes to its row table before the stop against `signoff/pending`, and each planted fault runs its row's bench through `signoff sim` with the same script as a command fault. Fix: the lock now names a record file for each attempt, which the project writes in `doc/reach/`, so the stand-in and the command faults were removed and every fault again names its row.
