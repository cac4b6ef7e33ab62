# Serlux 10 Gb/s optical receiver front end

Serlux is the analog front end of a 10 Gb/s receiver for short-reach 850 nm links, in IHP SG13G2 with sg13_lv MOS at 1.2 V. It turns the photocurrent of an avalanche photodiode on the same chip into a differential voltage for the limiting amplifier that follows. The shunt-feedback TIA is under-damped on purpose, and its peaking cancels the detector's slow hole-transit pole, so the chain needs no equalizer. The second stage is AC-coupled from the first, a DC offset canceller centres the output by steering the second stage's gate bias, and a CML buffer drives the next stage. For production test, a current injector, a StrongARM slicer and a small test-mode controller run a PRBS7 pattern through the whole chain without light.

Light on `pd` makes `outp - outn` positive and drives the slicer's `q` high.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.2 V supply, 1.14 to 1.26 V |
| vss | supply | ground |
| pd | analog input | TIA signal input, tied to the photodiode anode. The photocurrent flows into this pin. |
| pd_dummy | analog input | second TIA input, tied to a dark dummy detector of the same size, so both inputs see the same admittance |
| outp, outn | analog output | differential output to the limiting amplifier input |
| ibias | analog input | 100 uA reference current from the chip, sunk by the bias block |
| itest | analog input | 25 uA test reference, mirrored 1:1 into the injector while `test_en` is high |
| test_en | digital input | enables the injector. With `test_en` low the injector draws no current. |
| inj_p | digital input | injector switch that sinks from `pd_dummy`. High reads as light. |
| inj_n | digital input | injector switch that sinks from `pd`. High reads as dark. |
| clk_slice | digital input | slicer clock from the tester, 250 MHz. The slicer decides on each rising edge, and `q` holds until the next decision. |
| q, qb | digital output | slicer decision and its complement, `q` high for light |

In test mode the controller (`rtl/test_controller.sv`, 250 MHz) drives `inj_p` and `inj_n` with PRBS7 and its complement and reads `q` back. While idle it holds both switches on, so the 25 uA tail splits evenly between the inputs.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | 0 to 85 C |
| bias reference on `ibias` | 100 uA. The rows are specified at 100 uA. The `ac` rows hold with the reference from 80 to 105 uA at every corner and crossed supply, and at 110 uA the peaking with slow devices at 1.26 V and 85 C is 2.07 dB, over its 2 dB row (`signoff sim signoff/serlux.toml ac --at iref=...` on 0a4550c, TIA core extracted). |
| test reference on `itest` | 25 uA, test mode only |
| data rate | 10 Gb/s NRZ |
| photocurrent for the eye rows | 12.5 uA average, 25 uA peak-to-peak (12.5 uA for the stretch rows), 20 ps edges |
| load on `outp`, `outn` | next-stage input: NMOS pair of 8 um per side with a 2 mA tail, and 10 fF of routing per side |

Every figure below is simulated with a bench model of the detector. It has a responsivity of 0.05 A/W (1 V of optical input is 1 mW), a transit-time section, Cj = 80 fF and Rs = 100 ohm, and it is 3 dB down at 4.70 GHz into 50 ohm. The dummy detector is the same model with no light. The corners are:

{{corners}}

## Performance

The table gives every row of the specification at the five corners, from the run "{{run_name}}". {{run_netlists}} A blank cell is a corner at which the row is not specified, and "not run" means that the run has no figure there. The result is signoff's verdict on the row over all its corners, and "open" marks a row that is on the project's pending list.

{{rows}}

Binding rows not met in this run: {{not_met}}. Rows with no figure in this run: {{not_run}}.

## Curves

The curves are drawn by `make datasheet` from the bench outputs of the same run as the table, with the same netlists.

![Chain transimpedance at the five corners](ac_corners.png)

Chain transimpedance from the optical input to the next-stage input at the five corners (`ac` bench).

![Eye at tt](eye_tt.png) ![Eye at ss_hot](eye_ss_hot.png)

Eye at the next-stage input with 25 uA peak-to-peak PRBS7 at 10 Gb/s, at tt and at ss_hot, the worst corner for the eye (`eye` bench).

![Input-referred noise density](noise_density.png)

Input-referred noise current density at tt and ss_hot (`noise` bench). The noise row integrates it from 1 MHz to 7.5 GHz.

![TIA core layout](tia_layout.png)

The drawn TIA core, from `layout/tia.py` (`make layout-png`). Only this block is extracted.

## Detector series resistance

The detector's N-well series resistance is not known from its reference, and Rs sits in series with Cj across the TIA input, so it changes how much of Cj the TIA sees at high frequency. We therefore repeat the chain rows with Rs = 250 ohm. Ctr is refitted to 19.490 fF, so the detector alone is again 3 dB down at 4.70 GHz into 50 ohm, and the dummy detector gets the same values. The Rs = 250 ohm figures come from `make sensitivity`, which runs `ac`, `noise`, `eye` and `model` at the five corners, in the run "{{sensitivity_name}}". {{sensitivity_netlists}} The Rs = 100 ohm lines repeat the main table.

{{sensitivity}}

## Agreement of the model

{{model}}

The model (`model/serlux_rx.sv`) takes its parameters at each corner from one probed `.ac` run of the chain, as the design notes describe, and its noise is an estimate from `.noise`: a white current at the photocurrent that gives the `noise` bench's input-referred figure.

## Long runs of the model

These runs are too long for transistors, so they use the model with the parameters fitted at each corner, from "{{long_name}}". The stimulus is the eye rows' 25 uA peak-to-peak at 10 Gb/s with 20 ps edges. Heights and widths are the inner eye at the best phase over every bit after the first pattern period (PRBS15) or after settling (PRBS31), with the noise estimate added.

PRBS15, two periods, the eye read over the second:

{{prbs15}}

The first 2^20 bits of PRBS31, with errors counted by a slicer at 0 V at the best phase, and the droop over the longest run of identical bits read without noise, from its 16th bit to its 8th bit from the end:

{{prbs31}}

Baseline wander, noise off: the droop over runs of 72, 1000 and 10000 identical ones and zeros between stretches of PRBS7, read the same way:

{{wander}}

## Overload

The average photocurrent flows through RF. The first stage carries it as a DC imbalance at its drains, and RF's current reaches the output through the second stage's load, where the offset canceller removes most of it. The overload point is the largest average photocurrent, with 25 uA peak-to-peak PRBS7 around it, at which the eye stays at least 8 mV and 0.6 UI open at tt and ss_hot. It comes from `make overload` ("{{overload_name}}"), which runs the eye bench with the average raised on a grid and then at three points between the last open and the first closed average. An eye that never crosses 0 V after settling is closed at the slicer's threshold and reads 0 UI.

{{overload}}

## Open items

These are the entries of the project's pending list when this datasheet was generated. Rows under `serlux:` are rows of the specification, and the others are parts not built yet or runs outside CI.

{{pending}}
