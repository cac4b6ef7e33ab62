# Serlux design notes

Serlux turns the photocurrent of an on-chip avalanche photodiode into a differential voltage for a limiting amplifier. The TIA is deliberately under-damped. Its peaking lifts the response where the detector's hole-transit pole (5.33 GHz in the bench model) starts to roll off, so the chain reaches its bandwidth without an equalizer. This note gives the numbers of the fifth release and how they were reached. A figure comes from the schematic (hand-written SPICE with estimated wire loads) unless it says extracted.

## Detector

The bench model (`benches/models/photodiode.spice`) follows the equivalent circuit of the detector in "10-Gb/s CMOS Monolithic Optical Receiver With Under-Damped TIA", Section II.1. A 50 uA/V source (1 V is 1 mW, 0.05 A/W) drives an Rtr-Ctr low-pass that stands for hole transit, and the filtered current is injected across Cj = 80 fF, which returns to the 10.7 V bias through Rs = 100 ohm. Rtr is noiseless because it models a delay. Ctr = 29.847 fF puts the model 3 dB down at 4.70 GHz into 50 ohm (`benches/blocks/photodiode_fit.sp`, checked by `tests/test_photodiode.py`), with the transit pole at 5.33 GHz and the Rs-Cj pole into 50 ohm at 13.3 GHz. With Rs = 250 ohm the refit is Ctr = 19.490 fF.

The benches reach both values through `rs_pd` and `ctr_pd` in `benches/common.sp`, and the dummy detector takes the same pair. `make sensitivity` runs `ac`, `noise`, `eye` and `model` at the five corners with Rs = 250 ohm (`benches/sensitivity/rs250.toml`, TIA core extracted, outside CI). On commit 6b8fbb8, against the CI run's figures with Rs = 100 ohm, the larger Rs damps the ss_hot peak from 1.84 to 1.35 dB, moves the bandwidth by 1.5% or less (4.15 GHz at ss_hot, 4.68 GHz at ff_cold), and lowers the noise by 1 to 3.5% (1.89 uA at ff_hot, the highest). The eye opens a little at ss_hot (19.3 mV and 0.69 UI against 17.1 mV and 0.62 UI), and the model follows the chain within 2.6%. The transimpedance and the low-frequency corner do not move. The `dc_loop`, `startup` and `tia_ac` decks keep the detector's own values, so the sensitivity run does not cover the loops, the start-up or the core alone. The datasheet carries the whole table.

## TIA

The reference design, "10-Gb/s CMOS Monolithic Optical Receiver With Under-Damped TIA", Section II.2, equations (1) to (6), treats the core as A0/(1 + s/w0) and the input as one capacitor C:

    zeta = (RF*C*w0 + 1) / (2*sqrt((A0 + 1)*w0*RF*C)),   wn = sqrt((A0 + 1)*w0/(RF*C))

We use it for a first guess only. The real input admittance is Y = s*Cp + s*Cj/(1 + s*Rs*Cj), and the core has two stage poles, so every size is set on the whole chain (`ac` bench) with the detector model, the buffer and the next-stage load in place.

### Why the second stage is coupled

Releases 2 and 3 coupled both stages at DC. Each tail's headroom at 1.14 V was then set by the other stage's drop (t2 = VDD - drop1 - Vgs2, t1 = VDD - drop2 - Vgs1), both drops stayed near 0.2 V, and the core gain sat at 3.8. In the fourth release the first-stage drains reach the second pair through 2.4 pF cap_cmim capacitors (xca, xcb), and each second-stage gate is biased through about 25 kohm of rhigh (xrba with xrla, xrbb with xrlb) from its adj node. The adj nodes return through 20 kohm (xraa, xrab) to vrep, which a replica of the second stage sets one Vgs2 above a diode at the tails' density. The second tail therefore sits near vbn whatever drop1 is, and it keeps at least 117 mV at every corner and in test mode.

The short head segment of each gate resistor sits at the gate, so the end capacitance that the kit lumps on the long resistor stays off the gate node. Until the core was drawn, the schematic carried 15 fF from each gate to ground for the capacitor's bottom plate and the wiring.

Inside the closed loop the far side of Cc is not quiet. A change v at a gate returns -A1*A2*v to d1 through RF, so Cc carries (1 + A0)*v, and the bias network's pole sits near 1/(2*pi*(Rb + Ra)*Cc*(1 + A0)), 0.2 to 0.3 MHz over the corners. With the offset loop it sets the chain's low-frequency corner (0.062 to 0.20 MHz, `ac`, schematic), and a run of 31 identical bits at 10 Gb/s droops by about 0.4% at the highest one. Cc is about 30 times the second pair's gate capacitance, so the coupling costs 0.3 dB of signal.

### Headroom

The freed drop went into the first stage, whose loads are now rppd. rsil rises about 26% from 0 to 85 C, and with rsil loads the first pair kept only 24 mV of Vds margin at ff_hot, where drop1 is largest and Vgs1 smallest. rppd barely moves with temperature, so the pair's margin is now at least 107 mV at every corner with the average light applied.

The first tail and the buffer's tail both sit at the output common mode less a Vgs (t1 through RF, which carries no DC except the light's), so drop2 sets both. The first search put them at 0 mV at ss_hot with 240 to 275 ohm second loads. The fix was the bias density. The bias diode is now 40 um at l = 0.25 um for 100 uA (2.5 uA/um) and every tail mirrors it at that density, which lowered each tail's saturation voltage and gave both tails about 20 mV at ss_hot. The tails are 1.6 times as wide as before for the same currents. At 2 uA/um the margins were 8 mV better, but the tails' capacitance let the common-mode loop of the drawn core reach 0.54 at ss_cold, over its 0.5 row. The tails are drawn in 10 um fingers, like the diode, because the extracted core lists every finger as a device. In 4 um fingers the drawn core held 937 NMOS and `testmode` took 20 minutes a corner.

| corner | stage 1 gain, pole | stage 2 gain, pole | buffer gain, pole | core gain | tail margins (V), t1, t2, buffer | first pair (V) | worst in test mode (V) | input, d1, gate, output common mode (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.8 dB, 5.76 GHz | 3.8 dB, 7.44 GHz | 5.3 dB, 15.4 GHz | 5.23 | 0.168, 0.171, 0.179 | 0.201 | 0.164 | 0.997, 0.741, 0.954, 0.992 |
| ss_hot | 10.7 dB, 4.81 GHz | 5.4 dB, 5.95 GHz | 4.7 dB, 14.2 GHz | 6.15 | 0.046, 0.117, 0.054 | 0.279 | 0.040 | 0.887, 0.714, 0.940, 0.881 |
| ss_cold | 11.5 dB, 4.94 GHz | 3.9 dB, 7.06 GHz | 5.5 dB, 14.0 GHz | 5.67 | 0.108, 0.124, 0.116 | 0.273 | 0.103 | 0.957, 0.717, 0.937, 0.952 |
| ff_cold | 10.5 dB, 6.83 GHz | 2.5 dB, 9.00 GHz | 5.5 dB, 16.9 GHz | 4.31 | 0.278, 0.204, 0.291 | 0.127 | 0.149 | 1.087, 0.775, 0.942, 1.083 |
| ff_hot | 9.5 dB, 7.25 GHz | 3.9 dB, 7.48 GHz | 4.8 dB, 17.1 GHz | 4.48 | 0.226, 0.164, 0.241 | 0.107 | 0.134 | 1.034, 0.759, 0.898, 1.029 |

Figures from `signoff sim signoff/serlux.toml stages --schematic` at the five corners (`make stages`) on the netlists of commit 0a4550c. A margin is Vds less the model's `vdss`, taken with the 12.5 uA average applied, and the first pair's is the worse of its two sides. The core gain includes the coupling divider. In test mode both inputs carry 12.5 uA more through RF, and the first tail at ss_hot keeps 40 mV, under the plan's 50 mV, and 46 mV with test mode off.

### Sizes

| device | size | why |
|---|---|---|
| xm1a, xm1b | 56/0.13 um, 28 fingers | 2.0 mA at gm/Id near 8, four equal common-centroid units |
| xt1 | 1660/0.25 um in 10 um fingers | 4.0 mA at tt, 2.5 uA/um |
| xr1a, xr1b | rppd 4 x 4.3 um, 296 ohm at tt | the first stage's pole, which sets the loop's damping, and flat with temperature |
| xb1a, xb1b | 20/0.25 um | 0.43 mA bleeders |
| xn1a, xn1b | 1.7 x 1.7 um cmim, 4.4 fF | the smallest the TopMetal1 rule allows; 8.6 fF peaked 2.4 dB at ss_hot once drawn |
| xca, xcb | 40 x 40 um cmim, 2.4 pF | coupling, 30 times the second pair's gate, Metal5 bottom plate on d1 |
| xrba with xrla, xraa | rhigh 0.5 x 1 and 8 um, 0.5 x 7.4 um | gate bias, about 25 and 20 kohm |
| xm2a, xm2b | 42/0.13 um | 1.1 mA at gm/Id near 9 |
| xt2 | 950/0.25 um in 10 um fingers | 2.3 mA at tt |
| xr2a, xr2b | rsil 1 x 34 um, about 240 ohm | in parallel with RF and the buffer input |
| xb2a, xb2b | 24/0.25 um | 0.27 mA bleeders |
| xn2a, xn2b | 1.7 x 1.7 um cmim, 4.4 fF | under-neutralised, since 14 fF peaked 2.0 dB at ss_hot once drawn |
| xrr, xrt | 1/0.13 um, 11.2/0.25 um | the replica, fed 26 uA by xrs |
| xrfa, xrfb | rsil 0.5 x 57.5 um, 792 ohm at tt | transimpedance and input pole |

### Damping over the supply range

The locked corners pair slow devices only with 1.14 V, where the first tail sits near its saturation edge. At 1.26 V every tail carries more, the core gain rises (6.15 at 1.14 V and 6.56 at 1.26 V with slow devices at 85 C, `stages` on the schematic of 0a4550c), and the loop's damping falls with it. With 4.6 um first-stage loads and 59 um feedback resistors the chain peaked 1.905 dB at ss_hot and 2.008 dB with slow devices at 1.26 V and 85 C, over the 2 dB row (`ac` on the netlists of 9ce614f, TIA core extracted). The damping is therefore set for the tails at full current.

The first-stage load sets the amplifier's slowest pole (4.8 GHz at ss_hot, `stages` on the schematic of 0a4550c). A shorter load moves that pole up and takes the stage gain down, which damps the loop and costs little bandwidth, since the loop's natural frequency goes as the square root of the core gain times that pole. The feedback resistors then give the bandwidth back, at 0.2 to 0.3 dB of transimpedance (the run of 0a4550c against the CI run of 29ae4e7, TIA core extracted). Single-size steps on the extracted core showed what each lever does at the worst point (slow devices, 1.26 V, 85 C) and to the bandwidth at ss_hot and ff_cold:

| change | peaking at the worst point (dB) | bandwidth at ss_hot (GHz) | bandwidth at ff_cold (GHz) |
|---|---|---|---|
| none (4.6 um loads, 59 um RF) | 2.008 | 4.152 | 4.753 |
| first-stage loads at 4.4 um | 1.897 | 4.126 | 4.758 |
| RF at 57 um | 2.048 | 4.216 | 4.826 |
| first tail at 1720 um | 1.982 | 4.170 | 4.715 |
| second tail at 900 um | 1.855 | 4.091 | 4.609 |
| second loads at 33 um | 1.851 | 4.123 | 4.672 |
| kept: loads at 4.3 um, RF at 57.5 um | 1.870 | 4.160 | 4.809 |

Figures from `signoff sim signoff/serlux.toml ac` on scratch copies of the netlists of commit 9ce614f, each drawn and extracted again, and the kept row from the run of 0a4550c. In that run the kept sizes hold the bandwidth at or above the CI run of 29ae4e7 at every corner, and the noise moves by 1% or less. The second tail and the second loads damp the loop just as well, but they take the bandwidth at ff_cold down with them. A wider first tail loses bandwidth at ff_cold too, and its own margin at ss_hot falls from 44 to 40 mV (`stages`, schematic). The six rows for the crossed supplies are in the README's table.

### What the headroom still costs

On the schematic the chain reaches 4.56 to 5.03 GHz against 4.14 to 4.40 GHz for release 3's schematic, with 1.47 to 1.77 uA of noise against 1.73 to 1.93 uA (`ac`, `noise`, schematic of 0a4550c). The plan aimed at 5.8 GHz at ss_hot. Four attempts are recorded in `doc/failures.md` (bandwidth, attempts 8 to 11). With every margin let go to zero, a search over 13 sizes found 4.86 to 5.40 GHz at the same noise, so even the freed headroom gives about 0.5 GHz at most, and the core gain of 4.4 to 6.5 stays well under the reference's 10. Wider second pairs and larger second loads raise the core gain, but the output common mode falls with drop2 and takes the first tail and the buffer's tail with it. A larger input neutralisation (xn1 at 2.4 um, 8.6 fF) gained 0.1 to 0.2 GHz on the schematic, but on the drawn core it peaked 2.4 dB at ss_hot, over the 2 dB row. Both neutralisations were therefore taken down to the smallest capacitor the TopMetal1 rule allows, which held the drawn core's peaking at ss_hot to 1.8 dB.

## Buffer

The CML buffer is a 36 um NMOS pair on a 2.5 mA tail with 190 ohm rppd loads. It gives 5.3 dB into the next stage at tt, and its pole sits at 14.2 GHz (`stages`, schematic). The chain had transimpedance to spare at ff_cold, and trading 2 dB of buffer gain for speed gained about 0.15 GHz at every corner. The pair is a little wider than in release 3, because its Vgs sets the buffer's tail margin at ss_hot, and its tail now mirrors vbn at 2 uA/um like the TIA's tails. The canceller's sense resistors hang on the buffer outputs through a 20 kohm head segment, so they do not load the output at 10 Gb/s. Since release 5 the buffer drives the limiting amplifier, whose input with its first coupling capacitor's plate is 24.1 fF a side at 5 GHz at tt (`la_ac`), under the 24.7 fF of the next-stage model that the buffer was designed into. The buffer outputs are the internal nets bufp and bufn, and every bench of the specification's rows reads them.

## Limiting amplifier

The limiting amplifier (`spice/limiting_amp.spice`) takes the buffer's 40 mV of swing at 25 uA to a limited swing for the clock and data recovery. It has four NMOS CML stages with rppd loads: three gain stages and an output stage whose I*R of about 0.32 V sets the limited swing. The kit's inductors have no ngspice model, so the bandwidth comes from current density and neutralisation alone.

Every stage is AC-coupled from the one before it, the first from the buffer, through a 1 pF cap_cmim. Each gate is biased through 1.5 Mohm of rhigh from a replica of its own stage, which gives a high-pass near 0.1 MHz a coupling and 0.14 to 0.33 MHz for all four together (`la_ac`, schematic, CI run of 29ae4e7). A 20 um head segment (about 60 kohm) sits at the gate, because the kit lumps about 26 fF of the long resistor at each end, and with the TIA's 1 um head that charge halved the bandwidth. Each replica is one pair device scaled to 25 uA over a 10 kohm rppd that stands for its tail's Vds, so the gates sit at 0.99 to 1.01 V at every corner whatever the drop before them. A tail-density diode in its place, as in the TIA, would put them near 1.1 V at ss_hot. The coupling also stops every offset before the output stage, so no offset loop is needed, and the output offset is the output stage's own (8.2 mV at worst over 30 samples at tt, `la_offset`, schematic, CI run of 29ae4e7). Each capacitor's bottom plate (6 fF a pF) and 3 to 4 fF of wiring are carried as wire loads on the node that drives it until the block is drawn.

| stage | pair | current at tt | load | neutralisation |
|---|---|---|---|---|
| 1 | 8/0.13 um, 4 fingers | 1.0 mA, 63 uA/um | 1 kohm | none, since its Miller charge turns in phase near 5 GHz |
| 2 | 22/0.13 um, 11 fingers | 2.5 mA, 58 uA/um | 400 ohm | 19 fF, 1.8 times Cgd |
| 3 | 26/0.13 um, 13 fingers | 3.1 mA, 59 uA/um | 320 ohm | 22 fF, 1.8 times Cgd |
| 4 | 22/0.13 um, 11 fingers | 1.8 mA, 42 uA/um | 158 ohm | none |

The tails mirror vbn at 2.5 uA/um like the TIA's. They carry about 9% less than the width ratio gives, because they sit at about 0.26 V where the bias diode sits at its Vgs, so the four take 8.4 mA at tt (an operating point of `la_offset`'s deck on the netlist of 29ae4e7, schematic), and the replicas take 125 uA more. The supply power at tt is 20.9 mW with test mode off, 10.4 mW more than release 4 (`power`, CI run of 29ae4e7, TIA core extracted), under the plan's 22 mW and the 28 mW row.

### Stage sums

A stage's gain is gm/Id times its drop at balance, less about 18% for the pair's output conductance at l = 0.13 um. Its drop may be at most about 0.44 V at 1.14 V, since a switched stage pulls its on side down by twice that and its tail must keep 50 mV, so a gain stage gives about 8 to 9 dB. For four equal poles the cascade is 3 dB down at 0.43 of a stage's pole, and the plan asks for about 25 GHz of gain-bandwidth a stage. The stages reach far less:

| corner | stage 1 gain, pole | stage 2 gain, pole | stage 3 gain, pole | stage 4 gain, pole | gain-bandwidth of stages 1 to 3 | tail margins at balance (mV) | pair margins at balance (mV) |
|---|---|---|---|---|---|---|---|
| tt | 8.1 dB, 4.71 GHz | 8.7 dB, 6.53 GHz | 8.5 dB, 6.69 GHz | 1.3 dB, 18.8 GHz | 12.0, 17.7, 17.8 GHz | 126, 129, 128, 158 | 195, 172, 182, 527 |
| ss_hot | 7.6 dB, 4.56 GHz | 8.1 dB, 6.09 GHz | 8.0 dB, 6.12 GHz | 1.0 dB, 17.4 GHz | 11.0, 15.5, 15.3 GHz | 62, 66, 65, 102 | 169, 146, 157, 499 |
| ss_cold | 8.6 dB, 4.66 GHz | 9.1 dB, 6.04 GHz | 8.9 dB, 5.85 GHz | 1.5 dB, 17.1 GHz | 12.5, 17.3, 16.4 GHz | 92, 95, 94, 124 | 235, 213, 223, 545 |
| ff_cold | 8.2 dB, 4.70 GHz | 8.8 dB, 6.89 GHz | 8.6 dB, 7.36 GHz | 1.2 dB, 20.4 GHz | 12.1, 18.9, 19.8 GHz | 172, 173, 173, 195 | 223, 202, 210, 561 |
| ff_hot | 7.2 dB, 4.69 GHz | 7.7 dB, 7.10 GHz | 7.5 dB, 7.82 GHz | 0.8 dB, 20.9 GHz | 10.8, 17.1, 18.6 GHz | 147, 149, 148, 180 | 145, 123, 132, 506 |

Figures from `signoff sim signoff/serlux.toml stages --schematic` at the five corners on the netlists of commit 29ae4e7, with the chain in place (each stage from its own gates, so its coupling is in the stage before it). In test mode the amplifier's operating point does not move, and its worst tail keeps 62 mV at ss_hot. The first stage is the slowest. It must stay small, since its input and its coupling plate may load the buffer no more than the next-stage model did, and it drives a second pair almost three times its width.

The amplifier alone (`la_ac` in the CI run of 29ae4e7, schematic, driven through the buffer's 190 ohm rppd loads, loaded by the next-stage model and the slicer) gives 21.2 dB at ff_hot to 27.1 dB at ss_cold and 3.16 to 3.33 GHz, with at most 0.3 dB of peaking. The gain misses its 24 dB row at ss_hot and ff_hot and the bandwidth its 5 GHz row at every corner. A design at 40 uA/um met the gain everywhere at the same bandwidth, but its eye closed at ss_hot, and the denser stages were kept for the eye. The five attempts are in `doc/failures.md`.

### Limiting

`la_limit` drives the amplifier alone with 40 mV pp of PRBS7 at 10 Gb/s through the buffer's output resistance, what the buffer gives at 25 uA. The limited swing is read as the settled level at the end of the pattern's run of seven ones less that of the six zeros after it, and every margin is taken against the device's own `vdss` at each time point, which ngspice saves for the PSP model during a transient. In the CI run of 29ae4e7 (schematic) the swing is 424 mV at ff_hot to 634 mV at ss_cold, and every tail keeps at least 60 mV (ss_hot). The third stage's pair falls 10 to 20 mV into triode at the limited peak at four corners, while its tail keeps its margin, and the second and fourth pairs keep 59 mV or more. The output stage's pair stays 211 mV or more above saturation, since its I*R is only 0.32 V. With the bias reference moved (`make references` on the netlists of 29ae4e7, schematic), every tail keeps at least 77 mV at the limited peak at 80 uA, but at 120 uA the worst tail keeps 41 mV at ss_hot, under the plan's 50 mV, and at ff_hot the swing falls to 355 to 357 mV at both 80 and 120 uA. Every drop grows with the reference, since the tails mirror it and the loads are fixed, and at ff_hot the second and third pairs then fall into triode. The replicas' PMOS feed sits about 0.15 V under the supply at ss_hot, near its own saturation voltage. A feed four times wider put the gates at 1.05 V and the tails at 72 mV with the reference at 120 uA, but it took the pairs under saturation and the swing at ss_hot from 511 to 378 mV, so it was not kept. The case is listed in `signoff/pending`.

### The eye at its output

The `eye` and `eye_small` runs read the same transient at the limiting amplifier's output (`la_eye.txt`), with the TIA core extracted and the amplifier a schematic. In the CI run of 29ae4e7, at 25 uA the inner eye is 168 mV and 0.77 UI at tt, 184 mV and 0.62 UI at ss_cold and 64 mV and 0.52 UI at ss_hot, against rows of 200 mV and 0.55 UI. At 12.5 uA the width is the same within 0.01 UI, since the amplifier limits both. The isolated bits between long runs are what close it: the chain's own 4.15 GHz at ss_hot leaves a single one at about a third of a long run's level at the buffer, and the amplifier's 3.2 GHz takes more off before the later stages limit. A behavioural check with four ideal limiting stages of one pole each on the ss_hot buffer waveform of that run (a scratch deck, not kept) gave 218 mV and 0.62 UI with 8 GHz poles, so the eye rows need about 22 GHz of gain-bandwidth a stage. In the signoff run of 0a4550c, with the TIA's present loads, the eye at ss_hot opens to 69 mV and 0.546 UI, and the plot below is drawn from that run at tt (167 mV, 0.78 UI).

![Limiting amplifier output at tt](la_eye_tt.png)

### Test mode through the amplifier

The slicer samples the limiting amplifier's output and keeps its 6 kohm input resistors. `testmode` reads 0 errors and 127 bits at every corner (CI run of 29ae4e7, TIA core extracted). Its run at ss_cold took 368 s with the TIA core extracted (`signoff sim` on the netlists of 29ae4e7, with other runs on the machine), and in the CI run of 29ae4e7 it took 378 to 445 s a corner, against 490 to 570 s for release 4. `inject` still reads the held injector levels at the buffer output. `startup` ramps the supply from 0 V with the amplifier in place, and at the light step 30 us later the amplifier's output sits within 0.13 mV of zero at every corner and moves by at most 1.9 mV over the last 5 us before it (ss_cold, against a limited swing of 634 mV), so its couplings have settled (CI run of 29ae4e7).

### What the amplifier did to the chain

The buffer now drives the amplifier's input instead of the next-stage model and the slicer. The table compares the chain rows of the CI run of 29ae4e7 with the CI run of a42e270 (release 4, four significant figures as its datasheet gives them), both with the TIA core extracted. The last column is the change, marked where it is worse by more than 1%.

| row | corner | release 4 | release 5 | change |
|---|---|---|---|---|
| `transimpedance` | tt | 61.96 | 61.95 | -0.0% |
| `transimpedance` | ss_hot | 64.11 | 64.1 | -0.0% |
| `transimpedance` | ss_cold | 62.66 | 62.64 | -0.0% |
| `transimpedance` | ff_cold | 59.8 | 59.79 | -0.0% |
| `transimpedance` | ff_hot | 61.37 | 61.37 | -0.0% |
| `bandwidth` | tt | 4.615 | 4.616 | +0.0% |
| `bandwidth` | ss_hot | 4.15 | 4.151 | +0.0% |
| `bandwidth` | ss_cold | 4.59 | 4.589 | -0.0% |
| `bandwidth` | ff_cold | 4.751 | 4.753 | +0.0% |
| `bandwidth` | ff_hot | 4.301 | 4.307 | +0.1% |
| `peaking` | tt | 0.8989 | 0.9557 | +6.3% (worse) |
| `peaking` | ss_hot | 1.845 | 1.905 | +3.3% (worse) |
| `peaking` | ss_cold | 1.549 | 1.571 | +1.4% (worse) |
| `peaking` | ff_cold | 0.007315 | 0.07115 | +872.7% (worse) |
| `peaking` | ff_hot | 0.1748 | 0.2745 | +57.0% (worse) |
| `low_corner` | tt | 0.09414 | 0.09401 | -0.1% |
| `low_corner` | ss_hot | 0.07098 | 0.07082 | -0.2% |
| `low_corner` | ss_cold | 0.05981 | 0.05971 | -0.2% |
| `low_corner` | ff_cold | 0.1563 | 0.1563 | -0.0% |
| `low_corner` | ff_hot | 0.1916 | 0.1916 | +0.0% |
| `eye_height` | tt | 21.39 | 21.5 | +0.5% |
| `eye_height` | ss_hot | 17.09 | 17.25 | +0.9% |
| `eye_height` | ss_cold | 21.02 | 21.28 | +1.2% |
| `eye_height` | ff_cold | 19.36 | 19.42 | +0.3% |
| `eye_height` | ff_hot | 18.33 | 18.35 | +0.1% |
| `eye_width` | tt | 0.7575 | 0.7634 | +0.8% |
| `eye_width` | ss_hot | 0.6159 | 0.6207 | +0.8% |
| `eye_width` | ss_cold | 0.7071 | 0.7144 | +1.0% |
| `eye_width` | ff_cold | 0.8346 | 0.8405 | +0.7% |
| `eye_width` | ff_hot | 0.8072 | 0.8099 | +0.3% |
| `noise` | tt | 1.671 | 1.67 | -0.1% |
| `noise` | ss_hot | 1.877 | 1.875 | -0.1% |
| `noise` | ss_cold | 1.59 | 1.589 | -0.0% |
| `noise` | ff_cold | 1.668 | 1.667 | -0.1% |
| `noise` | ff_hot | 1.929 | 1.928 | -0.1% |
| `tia_phase_margin` | tt | 49.86 | 49.87 | +0.0% |
| `tia_phase_margin` | ss_hot | 45.29 | 45.3 | +0.0% |
| `tia_phase_margin` | ss_cold | 45.47 | 45.49 | +0.0% |
| `tia_phase_margin` | ff_cold | 57.21 | 57.21 | +0.0% |
| `tia_phase_margin` | ff_hot | 57.47 | 57.48 | +0.0% |
| `tia_common_mode_loop` | tt | 0.367 | 0.3725 | +1.5% (worse) |
| `tia_common_mode_loop` | ss_hot | 0.3773 | 0.3818 | +1.2% (worse) |
| `tia_common_mode_loop` | ss_cold | 0.4099 | 0.416 | +1.5% (worse) |
| `tia_common_mode_loop` | ff_cold | 0.3365 | 0.3425 | +1.8% (worse) |
| `tia_common_mode_loop` | ff_hot | 0.3092 | 0.3141 | +1.6% (worse) |
| `offset_loop_phase_margin` | tt | 79.17 | 79.17 | +0.0% |
| `offset_loop_phase_margin` | ss_hot | 78.77 | 78.77 | +0.0% |
| `offset_loop_phase_margin` | ss_cold | 72.75 | 72.75 | +0.0% |
| `offset_loop_phase_margin` | ff_cold | 83.4 | 83.41 | +0.0% |
| `offset_loop_phase_margin` | ff_hot | 87.37 | 87.38 | +0.0% |
| `startup` | tt | 61.94 | 61.93 | -0.0% |
| `startup` | ss_hot | 64.11 | 64.09 | -0.0% |
| `startup` | ss_cold | 62.65 | 62.64 | -0.0% |
| `startup` | ff_cold | 59.76 | 59.75 | -0.0% |
| `startup` | ff_hot | 61.32 | 61.31 | -0.0% |
| `test_injection` | tt | 31.6 | 31.82 | +0.7% |
| `test_injection` | ss_hot | 38.31 | 38.5 | +0.5% |
| `test_injection` | ss_cold | 31.86 | 32.25 | +1.2% |
| `test_injection` | ff_cold | 26.08 | 26.22 | +0.5% |
| `test_injection` | ff_hot | 31.56 | 31.62 | +0.2% |
| `model_agreement` | tt | 1.251 | 1.367 | +9.3% (worse) |
| `model_agreement` | ss_hot | 2.606 | 2.637 | +1.2% (worse) |
| `model_agreement` | ss_cold | 1.743 | 1.91 | +9.6% (worse) |
| `model_agreement` | ff_cold | 0.5998 | 0.4045 | -32.6% |
| `model_agreement` | ff_hot | 0.4434 | 0.4415 | -0.4% |
| `eye_small_height` | tt | 10.7 | 10.73 | +0.3% |
| `eye_small_height` | ss_hot | 8.545 | 8.599 | +0.6% |
| `eye_small_height` | ss_cold | 10.52 | 10.65 | +1.2% |
| `eye_small_height` | ff_cold | 9.688 | 9.708 | +0.2% |
| `eye_small_height` | ff_hot | 9.167 | 9.177 | +0.1% |
| `eye_small_width` | tt | 0.728 | 0.7348 | +0.9% |
| `eye_small_width` | ss_hot | 0.5767 | 0.5813 | +0.8% |
| `eye_small_width` | ss_cold | 0.6829 | 0.6921 | +1.3% |
| `eye_small_width` | ff_cold | 0.8002 | 0.806 | +0.7% |
| `eye_small_width` | ff_hot | 0.7638 | 0.7652 | +0.2% |

Every figure is within 1% of release 4 or better except three, all inside their rows. The peaking rose 0.02 to 0.10 dB, the TIA's common-mode loop gain 1.2 to 1.8%, and the model's bandwidth error at tt from 1.25 to 1.37%. The slicer's 6 kohm input isolation used to damp the buffer output at a few GHz, and the amplifier's input, whose Miller charge falls with frequency, damps it less. Every remedy tried (`doc/failures.md`, Circuits) lowered the bandwidth, which may not fall, so these stay open in `signoff/pending`. The bandwidth is the same as release 4's at every corner.

## DC offset canceller

The canceller senses the buffer output through 1 Mohm rhigh resistors into 15 pF across the lines (the dominant pole near 6 kHz). A 2.4 Mohm divider to ground drops the common mode to 0.68 V for the amplifier's input pair. The error amplifier is one PMOS-loaded NMOS stage of about 27 dB, biased from its own output common mode, and a 470 kohm, 100 fF filter near 3 MHz follows it. The steering pair has split 3 uA tails (3.2 by 4 um, long for matching) with 350 kohm of rhigh between the sources, and its drains pull on adjp and adjn. The correction reaches the second-stage gates through Rb, so the loop encloses the second stage and the buffer, whose offsets are the only ones left at the output, since the first stage's stops at Cc.

Each tail's current lands on its own 20 kohm adj resistor, so the tails set both the gates' common-mode drop (65 mV) and, through their mismatch, part of the offset the loop must remove. The loop's second pole is the bias network at 0.2 to 0.3 MHz. With the two-stage amplifier of release 3 the loop gain was 34 and the margin 36 to 48 degrees, so one stage and heavy degeneration now hold the loop gain near 10 (7 at ff_hot to 12 at ss_cold, from the model's fit) and the crossing at 35 to 56 kHz. The average photocurrent is no longer removed at the input. It flows through RF and puts about 10 mV across the input, which the first stage carries as a DC imbalance that stops at Cc.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset loop phase margin (deg) | 80.0 | 79.5 | 74.0 | 83.9 | 87.8 |
| offset loop crossing (kHz) | 44 | 35 | 36 | 56 | 56 |
| low-frequency corner (MHz) | 0.098 | 0.074 | 0.062 | 0.160 | 0.196 |
| output offset over 30 samples, worst (mV) | 6.07 | 6.32 | 6.65 | 5.70 | 5.51 |

Figures from `signoff sim signoff/serlux.toml dc_loop ac offset --schematic` on the netlists of commit 9b4358d, the offset with 30 mismatch samples at each corner (the row holds tt only). The error amplifier's own offset dominates the residue (sigma near 2 mV at its input).

## Loop stability and start-up

The TIA has two loops through RF. For differential signals the crossed feedback is negative, and for common-mode signals it is positive, because RF returns the output common mode straight to the inputs. We measure both with Tian's double injection. `scripts/tia_loop.py` takes the TIA netlist that signoff supplies, finds the two rsil feedback resistors by the nets on their terminals (outp to inn, outn to inp), and moves the input end of each onto a new net. A 0 V source between that net and the input, and a current source into it, form the probe. The names of the TIA ports are all it relies on, so the same script works on the flat extracted core. The probed TIA sits in the working chain with the other leaves' schematics, the detector, dummy, reference and next-stage load of the `ac` bench, the injector off and the 12.5 uA average applied.

Four AC runs from 1 kHz to 100 GHz drive the two probes in antiphase and then in phase, each once by voltage and once by current. `scripts/loop_gain.py` combines each pair with Tian's formula and reads the phase margin at every unity crossing, and `pm_deg` is the worst of them. With the second stage coupled, the differential loop has no gain at DC. Its gain rises through unity near fc/A0 (tens of kHz) and falls through it again near 3 GHz, and the crossing near 3 GHz is the worse one at every corner. `cm_gain` is the largest magnitude of the in-phase loop gain over the sweep. `tests/test_loop_gain.py` checks both readings on ideal loops of known margin, including band-pass loops with two crossings, the worse one at either end.

The offset loop (`benches/dc_loop.sp`) wires the leaves as in rx_top and puts a probe on each sense line, between the buffer output and the canceller's senp or senn, driven in antiphase. Both lines must be broken, because a single probe leaves the other line closed and reads T/(2 + T).

The start-up bench (`benches/startup.sp`) ramps the supply and the 100 uA reference from 0 V in 1 us with the average light on. At 30 us the light steps by 2 uA with a 20 ps edge, and `zt_dbohm` is the differential output step, averaged from 2 to 4 ns after the edge, over 2 uA. With the second stage coupled the chain has one DC state, because the common-mode loop through RF has no gain at DC.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| TIA phase margin (deg) | at least 30 | 56.1 | 52.2 | 52.4 | 61.8 | 62.1 |
| TIA loop crossing (GHz) | | 3.48 | 3.09 | 3.49 | 3.66 | 3.21 |
| TIA common-mode loop gain, peak | at most 0.5 | 0.279 | 0.284 | 0.310 | 0.263 | 0.239 |
| transimpedance after start-up (dBohm) | at least 56 | 61.7 | 63.9 | 62.4 | 59.6 | 61.2 |
| first tail at 30 us (V) | | 0.297 | 0.191 | 0.224 | 0.400 | 0.377 |

Figures from `signoff sim signoff/serlux.toml tia_loop startup --schematic` on the netlists of commit 0a4550c. The common-mode loop peaks near 2 to 3 GHz at 0.24 to 0.31 on the schematic and 0.32 to 0.41 on the drawn core, around the plan's 0.3 and under the row's 0.5. It rose from release 3's 0.1 because the larger loads give each stage more common-mode gain above fc, and the wide low-density tails have enough capacitance to lower the tail impedance there. The extracted core's figures are in the README's table.

## Robustness

These runs are outside CI, on the schematic, and were made on commit 6b8fbb8 (release 4), before the limiting amplifier and the TIA's present first-stage loads and feedback resistors. The reference runs are `make references`, which runs `stages`, `tia_loop` and `startup` at the five corners with the reference set by `--at iref=...` (the `ibias` source in `benches/common.sp` and `benches/startup.sp` reads the parameter `iref`). The margins are those of `stages` (every tail and the first pair, normal and test mode).

| reference | worst margin (V), where | common-mode loop, peak | TIA phase margin (deg), lowest | start-up (dBohm), lowest |
|---|---|---|---|---|
| 80 uA | 0.094, first tail at ss_hot in test mode | 0.294 | 56.5 | 58.7 |
| 100 uA | 0.038, first tail at ss_hot in test mode | 0.308 | 51.0 | 59.8 |
| 120 uA | -0.011, first tail at ss_hot in test mode | 0.319 | 47.2 | 60.6 |
| 140 uA | -0.053, first tail at ss_hot in test mode (buffer tail -0.042) | 0.426 | 44.3 | 61.2 |

The 100 uA row is the same three benches at the nominal reference, run alone. The second tail keeps its margin with the reference moved, because the replica follows vbn. The first tail and the buffer's tail sit at the output common mode less a Vgs, and every drop grows with the reference, so at ss_hot in test mode the first tail falls 11 mV into triode at 120 uA and 53 mV at 140 uA. The chain still starts in its working state every time, and the common-mode loop stays under the plan's 0.7. The 120 uA case is listed in `signoff/pending`.

The `ac` rows were run with the reference at 80, 90, 95, 100, 105, 110 and 120 uA on the netlists of 0a4550c (`signoff sim signoff/serlux.toml ac --at iref=...`, TIA core extracted), at the five corners and at the four crossed supplies of the README's table. They hold from 80 to 105 uA, where the peaking reads at most 1.97 dB (slow devices, 1.26 V, 85 C). At 110 uA the peaking there is 2.07 dB, over its 2 dB row, and at ss_hot 1.94 dB, and at 120 uA it is 2.25 and 2.12 dB. Over the whole sweep the transimpedance stays at 57.9 dBohm or more and the low-frequency corner at 0.25 MHz or less, and the bandwidth rises with the reference (4.42 GHz at ss_hot at 120 uA).

The crossed corners combine process, supply, temperature and passives in ways the locked corners do not (`make crossed`, every chain bench of `benches/crossed/crossed.toml` at four corners):

| crossed corner | bandwidth (GHz) | peaking (dB) | transimpedance (dBohm) | noise (uA) | eye (mV, UI) | test mode errors | phase margin (deg) | common-mode loop | worst margin (V), where |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.14 V, 0 C, passives bcs | 4.89 | 0.01 | 58.5 | 1.61 | 17.9, 0.89 | 0 of 127 | 62.4 | 0.29 | 0.130, first tail in test mode |
| ss, 1.14 V, 85 C, passives bcs | 4.51 | 0.01 | 60.1 | 1.82 | 18.9, 0.85 | 0 of 127 | 62.2 | 0.27 | 0.077, first tail in test mode |
| ff, 1.14 V, 85 C, passives wcs | 4.56 | 0.31 | 65.0 | 1.67 | 31.5, 0.81 | 0 of 127 | 52.2 | 0.25 | 0.082, first pair |
| ff, 1.26 V, 0 C, passives wcs | 4.95 | 0.19 | 63.8 | 1.46 | 33.0, 0.86 | 0 of 127 | 53.1 | 0.26 | 0.048, first pair |

Every crossed corner starts (58.4 to 65.0 dBohm after start-up) and reads the right sign in test mode. These eyes are larger than the CI table's partly because they are schematic runs (the `overload` bench at the nominal 12.5 uA reads 27.0 mV at tt on the schematic of 6b8fbb8, where the CI run's extracted `eye` reads 21.4 mV), and the ff corners with wcs passives read the largest because their transimpedance is 64 to 65 dBohm. The bandwidth row is missed as at the locked corners. Release 3's chain missed 2 uA of noise at both ss corners with bcs passives (2.03 and 2.15 uA), and the coupled chain meets it there with room. The first pair at ff, 1.26 V, 0 C with wcs passives keeps 48 mV, under the plan's 50 mV, and is listed in `signoff/pending`.

## Mismatch

The `offset` row runs 30 mismatch samples at tt with fixed seeds. On the schematic the worst output offset was 6.07 mV and its sigma 1.69 mV, against the 10 mV row, and the same 30 samples stay under 6.7 mV at every corner (`signoff sim signoff/serlux.toml offset --schematic`). The canceller's error amplifier sets most of it.

`make testmode-mismatch` runs `testmode` over 30 seeds at tt, with the TIA as a schematic (`benches/mismatch/testmode.toml`). On commit 6b8fbb8 every sample of the coupled chain read 0 errors, 127 bits and 64 ones, with the right sign at the static step (`build/testmode_mismatch.txt`), as release 3's chain did.

## TIA layout

The TIA core is drawn by `layout/tia.py` from the kit's PCells and written to `build/layout/tia.gds` (`make layout`). It holds the whole `tia` subcircuit, so LVS compares all of it, including the dummy input, the coupling capacitors, the gate-bias resistors, the replica and both bleeder references. The script reads every device's w, l and ng (or the resistor and capacitor w and l) and its nets from `spice/tia.spice` by instance name, and stops with a message when an instance it draws is missing or a finger count will not split. It takes another schematic and GDS path as arguments. Rows are packed from the device sizes, so a resize needs no edit. Copies of the schematic with 16 sizes up and 8 down by 20%, and the other way round, both drew clean in DRC and matched in LVS.

![TIA core layout](tia_layout.png)

The floorplan is set by the wiring on the inputs and on the first-stage drains, because that is where the chain's noise comes from. Capacitors added to the schematic at ss_hot showed that every femtofarad on inp or inn costs about 0.4% of the input noise, and every femtofarad on d1n or d1p about 0.1%. We therefore keep both inputs in a short band between the two rows of the input pair, as in release 3, and let the drains cross the fingers of the devices they join. From the bottom up, the rows are:

| rows | devices |
|---|---|
| tails | xt2, then xt1, in 10 um fingers, as many instances a row as the feedback resistors' span allows |
| input pair | two rows, ABBA over BAAB with a dummy at each end, facing each other across a band that holds xrfa, xrfb, xn1a and xn1b |
| first bleeders | xnr1, then xb1a, xpr1 and xb1b |
| first loads | xr1a and xr1b (rppd), each head on its drain's vertical |
| coupling | xca and xcb mirrored about the axis, with vbn rising in a channel between them |
| gate bias | xrba and xrla (xrbb and xrlb) mirrored, the head segment at the gate, and xraa and xrab meeting at vrep on the axis |
| second stage | xm2a and xm2b with the replica (xrr, xrt, xrn) and xnr2 between its halves, xn2a and xn2b over the pair, and a substrate tie along the vss track that reaches to 19 um from the pair's outer ends (LU.b) |
| second bleeders | xb2a and xb2b with xpr2, xrd and xrs in the middle |
| second loads | xr2a and xr2b |

Each input transistor is four instances of 7 fingers. Each second-pair gate is tapped straight above its resistor head and the capacitor's plate contact, so the gate node's own wiring is a few microns long. The neutralisation capacitors reach the opposite output in Metal4 and Metal5 and cross once, at the axis. The kit puts a cap_cmim's first node on its TopMetal1 plate, and the schematic names the gate first, so the Metal5 bottom plate, which carries most of the plate's capacitance to the substrate, sits on d1. The other order drew 26 fF on each gate and 26 fF on each drain. This one draws 14 fF and 38 fF, a little less in all. Ports are labelled on Metal2, adjp and adjn included.

### Extracted results

The core measures 120.5 by 116.2 um (0.014 mm2, under the plan's 0.02 mm2). On a clean clone of 0a4550c, `signoff run signoff/tia.toml` found no DRC error, matched in LVS, caught the planted fault (`tests/faults/tia_feedback_uncrossed.patch`, the feedback resistors' far ends swapped, refused by LVS) and extracted 679 fF of wiring (tia.wiring_fF). The signal nets carry, from the extracted netlist:

| net | wiring (fF) | release 3 (fF) |
|---|---|---|
| inp, inn | 8.7, 8.7 | 7.8, 7.8 |
| d1n, d1p | 37.8, 37.6, the coupling capacitors' bottom plates included | 24.9, 24.8 |
| g2n, g2p | 13.8, 13.8 | |
| outp, outn | 26.1, 27.1 | 24.0, 24.0 |

The coupling from d1n to outn and from d1p to outp is 0.05 fF each, and from each gate to the output of its own transistor 0.85 fF. The drawn core holds 395 NMOS and 50 PMOS, because the extraction lists every finger as a device.

The `tia_ac` bench (`signoff/tia.toml`) simulates the core alone, dark and without the canceller, with the bias, the CML buffer and the next stage. Since release 5 the buffer drives the limiting amplifier, and the next-stage model stays in this bench as its load, since the amplifier's input is held at or under the model's 24.7 fF. The extracted row is from `signoff run signoff/tia.toml` on a clean clone of 0a4550c, and the schematic row from `signoff sim signoff/tia.toml tia_ac --schematic` on the same netlists:

| bandwidth (GHz) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted core | 4.87 | 4.30 | 4.85 | 5.12 | 4.60 |
| schematic | 5.28 | 4.82 | 5.39 | 5.37 | 4.87 |
| release 3, extracted | 4.24 | 3.87 | 4.15 | 4.44 | 4.29 |

The drawn wiring costs 5 to 11% of the bandwidth, most at ss_hot. With the neutralisation of the schematic search (8.6 and 14 fF) the drawn chain peaked 2.4 dB at ss_hot, and both were retuned on the extracted netlist to 4.4 fF, the smallest capacitor the TopMetal1 rule allows (`doc/failures.md`). The whole chain on the extracted core is in the README's table.

## Real-number model

`model/serlux_rx.sv` is a real-number model of the chain, from light or the injector to the slicer's decision. It does not carry the limiting amplifier yet, so its slicer decides on the buffer output, whose sign the amplifier keeps, and its fit and its `model` row read the chain at the buffer output. It solves the chain's small-signal equations in differential quantities with a fixed 2 ps step and a fourth-order Runge-Kutta update. The detector keeps its transit pole and its Cj behind Rs. The TIA is the input node closed by RF around the first stage, the coupling network and the second stage, and the buffer and the offset loop follow as the transistor chain has them. In the half circuit the input node reads

    C_in dv_in/dt = -(v_j + v_in)/Rs + C_cross dv_1/dt - (v_in + v_tia)/RF + i_test

where v_j is the voltage across Cj, v_1 the first stage's output and v_tia the TIA's. The cross term is the first pair's Cgd against the neutralisation capacitors, which the first stage's gain multiplies. The second stage's gate v_g hangs on Cc, its own load Cg and the cross term of the second pair, and returns through Rb to the adj node, which Ra ties to the replica's bias and into which the canceller drives its current i_off:

    (Cc + Cg) dv_g/dt = Cc dv_1/dt + Cx dv_tia/dt - (v_g - v_adj)/Rb
    v_adj = (v_g/Rb + i_off)/(1/Rb + 1/Ra)
    dv_tia/dt = w2 (A2 v_g - R2 (v_in + v_tia)/RF - v_tia)

R2 is the second stage's load, through which RF's current flows. Below the coupling's corner that current is all that reaches the output, and it carries the average light's DC step.

The parameters come from one `.ac` run of the whole chain at the corner (`scripts/model_fit.py`). The run probes every block boundary, and a zero-volt source between the canceller and each adj node gives its current. Each block is fitted where it works, at its own bias and with its real load. The first stage is v_1/v_in with one pole from 100 MHz to 12 GHz. Ra and Rb come from the adj node's balance from 1 kHz to 1 MHz, Cc, Cg and Cx from the gate's balance from 1 kHz to 12 GHz, and A2, w2 and R2 from the second stage's balance over the same band. The buffer is v_out/v_tia. The offset loop is i_off/v_out with two real poles from 1 kHz to 1 MHz. C_in, C_cross and RF are a least-squares fit of the input node's balance from 100 MHz to 12 GHz, with the detector's Norton current and admittance taken from the bench model's element values. The drawn core names d1p, d1n, g2p and g2n so the extracted netlist can be probed there. A node balance that leaves more than 5% unexplained stops the fit. On the schematic the balances leave 0.01 to 0.2% unexplained, and Cc fits at 2.407 pF at tt against the drawn 2.4 pF.

The `model` bench (`scripts/model_bench.py`) makes the fit at each corner through the netlist that signoff supplies, runs the model on an impulse of light in Verilator, and takes the -3 dB frequency from the model's own response, referred to 100 MHz as the `ac` bench does. It compares that with the chain's bandwidth from the same probed run, and prints the low-frequency corner of both from a 20 us impulse run as well (no row judges it). On the schematic of commit 9b4358d (`signoff sim signoff/serlux.toml model --schematic`):

| corner | chain (GHz) | model (GHz) | error (%) | chain low corner (MHz) | model low corner (MHz) | error (%) |
|---|---|---|---|---|---|---|
| tt | 4.959 | 5.036 | 1.54 | 0.0979 | 0.0988 | 0.89 |
| ss_hot | 4.611 | 4.749 | 2.98 | 0.0737 | 0.0728 | 1.20 |
| ss_cold | 5.040 | 5.140 | 1.99 | 0.0623 | 0.0620 | 0.53 |
| ff_cold | 4.929 | 4.931 | 0.04 | 0.1597 | 0.1648 | 3.17 |
| ff_hot | 4.510 | 4.505 | 0.12 | 0.1962 | 0.2058 | 4.90 |

The figures with the core extracted are in the README's table. The model's own tests (`tests/test_model.py`) include a one-pole setting whose -3 dB frequency is known in closed form (met within 1%), a coupled setting with a core gain of 7, 2.4 pF into 30 plus 20 kohm, whose low corner 1/(2 pi (Rb + Ra) Cc (1 + A0)) = 165.8 kHz it meets within 0.3%, the starting state with the canceller off and on, a fit of synthetic data made from these equations (every parameter within 0.1%), a recorded tt probe run (`tests/cases/model_probes_tt.txt`) whose fit must follow the chain within 5% from 1 kHz to 8 GHz, and missing or garbled probe files, which must fail.

At ff_hot the model's low corner reads 4.9% high. With the 12.5 uA average applied, the first pair is unbalanced by RF's DC current, and its differential gain is 3.04 below 0.3 MHz and 2.86 from 10 to 100 MHz (flat at 3.1 in the dark), which a differential model cannot carry.

The noise is an estimate from `.noise`. ngspice has no noise in a transient run, so the model adds a white current to the photocurrent, sized so that it gives the `noise` bench's input-referred figure over 1 MHz to 7.5 GHz, with a fixed seed. The real input-referred density rises with frequency, so this is a first estimate, not a prediction of the error rate.

### Long runs

The long runs use the model fitted at each corner with the TIA core extracted (`make model-runs`, then `make model-prbs15`, `make model-prbs31` and `make model-wander`), on commit 6b8fbb8 (release 4), before the limiting amplifier and the TIA's present first-stage loads and feedback resistors. The stimulus is the eye bench's 25 uA peak to peak at 10 Gb/s with 20 ps edges, and the noise is the white estimate above at each corner's `noise` figure.

`make model-prbs15` runs two periods of PRBS15 and measures the eye of the second:

| corner | input noise (uA) | eye height (mV) | eye width (UI) |
|---|---|---|---|
| tt | 1.67 | 9.65 | 0.43 |
| ss_hot | 1.88 | 1.15 | 0.11 |
| ss_cold | 1.59 | 8.83 | 0.36 |
| ff_cold | 1.67 | 9.98 | 0.54 |
| ff_hot | 1.93 | 6.19 | 0.37 |

Release 3's chain closed this eye at ss_hot (-5.2 mV at 2.09 uA) and left 4.95 mV at tt. The coupled chain keeps it open at every corner, by 1.15 mV at ss_hot.

`make model-prbs31` sends the first 2^20 bits of PRBS31 (x^31 + x^28 + 1, sent inverted as ITU-T O.150 has it) and builds the eye from every bit after the first 2^15, which settle the loops. Errors are those of a slicer at 0 V at the eye's best phase. The longest run in these bits is the sequence's one run of 31 zeros, at its start, and its droop is read without noise from its 16th bit to its 8th bit from the end, as the wander run reads it, and given also against the level's distance from the mid level:

| corner | eye height (mV) | eye width (UI) | errors in 1015808 bits | droop over the 31-bit run (mV) | droop (%) |
|---|---|---|---|---|---|
| tt | 5.76 | 0.27 | 0 | 0.013 | 0.08 |
| ss_hot | -3.91 | 0.01 | 15 | 0.012 | 0.06 |
| ss_cold | 4.56 | 0.18 | 0 | 0.009 | 0.05 |
| ff_cold | 6.69 | 0.36 | 0 | 0.017 | 0.14 |
| ff_hot | 2.38 | 0.11 | 2 | 0.024 | 0.17 |

A 31-bit run droops well under the plan's 1%, as its 1.2 us time constant predicts. The eye is another matter. Over a million bits the noise reaches further into its tails than over PRBS15, and the eye closes at ss_hot with 15 errors (about 1.5e-5) and leaves 2 errors at ff_hot. The eye rows are taken on PRBS7 without noise, on the transistors, and are met there. What this run says is that 25 uA peak to peak is close to the receiver's noise floor once the intersymbol interference of a 4.2 GHz chain is added at ss_hot. A larger swing, or the bandwidth row met, would open it further. The noise estimate is white, so these error counts are a first estimate.

`make model-wander` sends PRBS7 with runs of 72, 1000 and 10000 identical bits, first ones and then zeros, and measures how far the output moves between the 16th bit of each run and its 8th bit from the end (noise off):

| corner | 72 ones / zeros (mV) | 1000 ones / zeros (mV) | 10000 ones / zeros (mV) |
|---|---|---|---|
| tt | 0.09 / 0.09 | 1.72 / 1.84 | 13.0 / 19.9 |
| ss_hot | 0.08 / 0.08 | 1.59 / 1.67 | 13.1 / 18.4 |
| ss_cold | 0.06 / 0.06 | 1.19 / 1.24 | 10.1 / 13.7 |
| ff_cold | 0.12 / 0.12 | 2.24 / 2.50 | 13.7 / 23.8 |
| ff_hot | 0.17 / 0.17 | 3.10 / 3.54 | 17.3 / 30.8 |

The coupled chain wanders more than release 3's (0.34 to 0.47 mV over 1000 bits), because the chain's low corner is now the gate-bias network's pole (0.06 to 0.19 MHz in the CI run), inside the TIA loop, as well as the canceller's. A run of 72 bits moves the output by under 0.2 mV, and a run of 1000 bits by at most 3.5 mV of a 17 mV eye. Runs of 10000 bits (1 us) move it by a large part of the eye. The zeros move more than the ones because each zero run follows a run of ones by only 381 bits, and the loops still carry part of it.

### Overload

The average photocurrent flows through RF, so the first stage carries it as a DC imbalance and the second stage's load carries RF's current to the output, where the canceller takes it out with its finite loop gain. `make overload` runs the eye bench with the average raised (`benches/overload.sp`, 25 uA peak to peak around it) at tt and ss_hot with the TIA core extracted, on a grid from 12.5 to 200 uA and then at three points between the last open and the first closed average (`scripts/overload.py`, commit 6b8fbb8). An eye counts as open at 8 mV and 0.6 UI, as the eye rows ask.

| average (uA) | tt (mV, UI) | ss_hot (mV, UI) | ss_hot output offset (mV) | ss_hot width at the mean level (UI) |
|---|---|---|---|---|
| 12.5 | 21.4, 0.76 | 17.1, 0.62 | -0.56 | 0.64 |
| 25 | 21.2, 0.73 | 17.2, 0.58 | -1.26 | 0.65 |
| 50 | 20.5, 0.67 | 16.8, 0.51 | -2.65 | 0.66 |
| 75 | 18.8, 0.60 | 15.4, 0.42 | -4.08 | 0.68 |
| 100 | 15.3, 0.46 | 12.6, 0.25 | -5.53 | 0.69 |
| 200 | 4.2, 0 | 1.7, 0 | | |

The receiver's overload point is 15.5 uA (ss_hot, closed at 19 uA), and tt stays open to 50 uA. The height hardly moves until about 75 uA, so compression is not what closes the eye first. The width does, because the output drifts negative by about 57 uV for each microampere of average at ss_hot (45 uV at tt). That is RF's current through the second stage's load and the buffer (about 450 ohm at ss_hot from the model's fit), divided by the canceller's DC loop gain plus one, about 8. At ss_hot the eye's crossings are slow enough that 0.7 mV of offset costs about 0.04 UI at 0 V, and the nominal eye has only 0.016 UI to spare. Read at the output's mean level the same eyes stay 0.64 to 0.69 UI wide up to 100 uA. A limiting amplifier with its own offset loop would therefore see a much higher overload point, and this receiver's own lever is more DC gain in the canceller or the bandwidth row met at ss_hot.

A planted fault, `tests/faults/feedback_half_length.patch`, draws both feedback resistors at half their length. The layout script takes its sizes from the netlist, so the fault's build draws the core again. On a patched copy of release 3's chain, `signoff sim` of `ac` read 54.3 dBohm at ff_cold, under the 56 dBohm row, and the `model` bench fitted RF at 421 ohm at tt and 334 ohm at ff_cold, against 824 and 652 ohm. In `signoff/serlux.toml` the fault is caught by the transimpedance row.

## Test-mode bench

`benches/testmode.sp` runs the whole chain in the dark, with the controller in d_cosim driving the injector at 250 MHz. It covers the 20 ns static step, the 32-bit training window and one whole PRBS7 period, then reads the 25-bit scan word back, about 780 ns in all.

The controller is an XSPICE device, and with any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole circuit. That halved the time step and doubled the run. The bench therefore sets `xtrtol=7`, the value that every other chain bench runs with. To check that nothing is lost, two probe runs at tt (schematic) read outp - outn at all 166 slicer sampling instants up to 690 ns, once at trtol 1 and once at 7. They differed by at most 8 uV, and the smallest magnitude at a sampling instant was 27.3 mV in both. The step limit is 1 ns, since the pulse sources and the bridges put a breakpoint at every edge. At trtol 1 the limit alone changed nothing (4.6 minutes with 100 ps and with 1 ns). Only `done` and `scan_out` are saved.

With the TIA core extracted, the chain holds 548 transistor instances in the TIA alone, and device evaluation dominates. A 60 ns piece of the ss_hot run took 50 s with KLU and 60 s with the default solver, and the deck also sets ngspice's default reltol of 1e-3 in place of the configuration's 1e-4. At 1e-4 a whole `testmode` run took 700 to 1000 s a corner in CI. At 1e-3 the errors, ones, sign and done time were unchanged at tt, ss_hot and ff_cold (separate `signoff sim` runs on the extracted core, 419 s against 905 s at tt), and in the CI run of 55dd009 it took 490 to 570 s a corner. Its time-out in `signoff/serlux.toml` is 25 minutes. The transient benches (`eye`, `eye_small`, `power`, `startup`, `testmode`) set `.option klu`, which solved the extracted eye seven times faster (21 s against 149 s for 3 ns at ss_hot, the same waveform). `noise` keeps the default solver, because KLU breaks `.noise`.

A planted fault (`tests/faults/injector_disconnected.patch`) wires both injector outputs to the dummy input, as if the second pin had been copied from the first. The injector then steers no signal into the chain, as in the design review's case of a dead injector. Until release 3 it was aimed at `testmode`, which read 63 errors on the faulted copy, but a fault reruns its row at every corner, and that cost half of CI. It is now aimed at the short `inject` bench below.

### Held injector levels

`benches/inject.sp` runs the chain in test mode for 45 ns, without the controller. Both switches are on from the operating point (the idle split), then `inj_p` alone is on from 5 to 25 ns and `inj_n` alone from 25 to 45 ns, each driven through a kit buffer with 30 ps edges. A held level cannot be read from an operating point, because the coupling capacitors and the offset canceller null it at DC, so each level is averaged over the last nanosecond of its hold and compared with the idle level over the nanosecond before the first edge. The level settles within about 1 ns and droops under 2% over a hold. `light_mv` (inj_p alone) and `dark_mv` (inj_n alone) must both be positive, and the row `test_injection` holds the smaller of the two, `swing_mv`, to at least 20 mV, which the slicer needs at ff_cold, the lowest-gain corner. The deck stops with an error when the run ends early, when a level cannot be measured, or when the idle level drifts more than 1 mV before the first edge.

On the schematic of commit 9b4358d the swing read 31.7 mV at tt, 38.7 at ss_hot, 32.0 at ss_cold, 26.2 at ff_cold and 31.7 at ff_hot (`signoff sim signoff/serlux.toml inject --schematic`). On a copy with the injector fault, an earlier run at tt read -0.6 mV. A run takes under half a minute a corner with the core extracted.

### Controller benches

The controller's own Icarus bench (`make logic`) closes its loop through an ideal delay line of 0 to 3 cycles. The `logic` bench in `signoff/serlux.toml` closes it through the chain instead. `scripts/logic_bench.py` fits the real-number model at tt to the extracted TIA core, as the `model` bench does, and runs `tests/controller/tb_controller_model.sv` under Verilator. There the controller drives the model's injector, and the model's `q` returns to `slice`. The controller runs at 250 MHz and `clk_slice` is its inverse, so the slicer decides in the middle of each bit, as in `benches/testmode.sp`. The model runs without noise and with no slicer offset, so this bench judges the logic and not the margin. Each case starts from reset, and the counts are read through `scan_out` with `shift`, as a tester would, twice, since the word rotates and must come back the same. The expected counts follow from the 64 ones in a PRBS7 period.

| case | errors | bits | ones | sign_error |
|---|---|---|---|---|
| loop as built | 0 | 127 | 64 | 0 |
| `slice` held low | 64 | 127 | 0 | 1 |
| `slice` held high | 63 | 127 | 127 | 0 |
| `slice` from `qb` | 127 | 127 | 63 | 1 |

`signoff sim signoff/serlux.toml logic --corner tt` (`make logic-model`) read exactly these counts in all four cases, with 0 of 26 checks failed, in about 26 s. The fit and the Verilator build take most of that, and the simulation itself takes about 1 s.

The same command runs the reset test, `tests/controller/tb_controller_reset.sv`, in Icarus. It holds eight controllers, one for each combination of `test_en`, `shift` and `slice`, with the inputs fixed from power-up. Reset is applied from power-up and again in the middle of the count, and every output is tested for x or z at each clock edge, both rising and falling, once reset has first fallen. The run found none of the 32 outputs unknown at any of 809 edges. On a copy of the controller with `done` left out of its reset, it found `done` unknown in all eight combinations (8 outputs).

The loop latency is 0 in the chip and in the model. The slicer decides at the falling edge inside the bit, and the controller registers `slice` at the next rising edge before comparing it, so latency 0 reads the bit sent one cycle before that register. A checker stuck at latency 0 would therefore pass every bench that closes the loop through the chain. The planted fault is the slip the other way (`tests/faults/checker_latency_one.patch`), a checker that compares at a latency of 1 whatever the training window found. On a patched copy, `signoff sim signoff/serlux.toml logic --corner tt` read 2 of 26 checks failed, and the clean controller read 0. In `signoff/serlux.toml` the fault is caught by the `logic_bench` row.

## Controller implementation

The test-mode controller (`rtl/test_controller.sv`) is taken through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2, sg13g2_stdcell) at 250 MHz by `flow/run.sh`. The script runs the flow from synthesis to detailed routing and filler placement in a work folder of its own (`make flow` uses `build/flow`). It then opens the routed database twice, once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), extracts the wires with the platform's OpenRCX rules, reads the committed `flow/constraint.sdc` with a 5% derate early and late, and prints the figures of the `flow` bench. The platform has one set of extraction rules, so both corners see the same RC. The flow's `make lvs` is not run, and no GDS is written.

The figures below are from `make flow` on 2026-12-20, the stock flow with the settings in `flow/config.mk`, read from the routed layout. The run took 3.7 minutes on 2 cores.

| figure | value |
| --- | --- |
| cells after synthesis | 702 (107 flip-flops) |
| instances after the tree and repair, without fill | 739 |
| die | 160.9 by 160.9 um |
| core | 125.3 by 121.0 um, 75% taken by cells |
| route_violations | 0 |
| setup_slack_slow_ns | 0.249 |
| hold_slack_slow_ns | 0.355 |
| setup_slack_fast_ns | 0.600 |
| hold_slack_fast_ns | 0.117 |

The first RTL missed setup at the slow corner by 0.98 ns. The slicer decides on the falling edge of clk, so `slice` arrives 3.7 ns after the rising edge at the slow corner, and that RTL compared it with the sent bit and incremented `agree`, `errors` or `ones` in what was left of the cycle, 1.46 ns of logic against 0.48 ns. A denser floorplan moved the slack only from -1.19 ns (45% of the core) to -0.98 ns (70%). The controller now registers `slice` at its input and compares the registered bit with the sent history one bit further back, so the latencies it can find are still 0 to 3 cycles of the loop. The latency choice is also made in pairs and then between the pairs' winners, which shortens the path out of the training counters. The controller's Icarus bench, the `logic` bench and `testmode` read the same counts as before the change.

### Constraints

Every port delay counts from the mean clock arrival at the controller's registers once the tree is built (`at_mean_arrival` from signoff's SDC helper), because the blocks around the controller run on the same balanced clock. Before the tree, it counts from the ideal clock. The clock has 0.1 ns of setup and 0.05 ns of hold uncertainty.

| port | direction | clock edge | max (ns) | min (ns) | reason |
| --- | --- | --- | --- | --- | --- |
| test_en, shift | input | rising | 2.0 | 0.0 | from the tester through the pads |
| slice | input | falling | 1.2 | 0.2 | slicer clock-to-q, 1.13 ns at ss_hot with the 20 mV of test mode (`benches/blocks/slicer_timing_ss.sp`) |
| rst_n | input | none | 4.0 | none | asynchronous, so its path to every reset pin is bounded to one period and has no hold check |
| inj_p, inj_n | output | falling | 1.0 | 0.0 | the injector and the chain settle for 1 ns before the slicer samples |
| scan_out, done | output | rising | 2.0 | 0.0 | to the tester through the pads |

The inputs are driven by the kit buffers that the chip's interface uses (`sg13g2_buf_4` on clk, `sg13g2_buf_1` on slice, `sg13g2_buf_2` on the others), and each output drives 10 fF. The slicer's delay is its slowest with 20 mV at a corner of the specification (1.5 ns with 2 mV). It is used at both Liberty corners, which is pessimistic at the fast one.

### Flow settings

The tracks, the layer adjustment, the tree settings, the repair after the tree and the fill follow signoff's notes for this kit (`signoff help closing`).

| setting | value | why |
| --- | --- | --- |
| `SYNTH_HDL_FRONTEND` | slang | the RTL uses SystemVerilog packed arrays and casts |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow, fast | the stock flow repairs one corner unless both are given |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 70%, 0.8 | the densest tried, and still routed clean |
| `MAKE_TRACKS` | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's own tracks swap the LEF's pitches |
| `FASTROUTE_TCL` | layer adjustment 0.3 | less capacity promised to the global router |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 holds for the clock tree too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the repair after the tree reads the SDC again, so that port delays count from the tree's mean arrival |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.1 ns | the repair works on estimated wires, and the figures come from extracted ones |
| `FILL_CELLS` | `sg13g2_fill_1` to `sg13g2_fill_8` | no decap cells in the fill |

## Results so far

See the table in the README. The rows that are not met yet, and the attempts made on each, are in `signoff/pending` and `doc/failures.md`.
