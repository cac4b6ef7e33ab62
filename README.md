# Serlux

Serlux is a 10 Gb/s optical receiver front end for a short-reach 850 nm link, in IHP SG13G2 with sg13_lv MOS at 1.2 V. An avalanche photodiode on the same chip drives an under-damped shunt-feedback TIA. The TIA peaks on purpose, and its peak cancels the detector's slow hole-transit pole, so the chain needs no equalizer. A DC offset canceller centres the buffer output, a CML buffer drives a limiting amplifier of four AC-coupled CML stages, and the limiting amplifier's output goes to the clock and data recovery that follows. For production test, a current injector, a StrongARM slicer at the limiting amplifier's output and a small SystemVerilog controller run a PRBS7 pattern through the whole chain without light.

```
 light ─► photodiode ── pd ───────┬─► tia ─► cml_buffer ─ bufp, bufn ─┬─► limiting_amp ─┬─► outp, outn (CDR input)
          dummy ─────── pd_dummy ─┤    ▲ adjp, adjn                  │                  └─► slicer ─► q, qb ─► test_controller
                                  │    └────────── dc_offset ◄───────┘                          ▲ clk_slice        │
                                  └◄── test_injector ◄──────────────────────────────────────────┼──────────────────┘ inj_p, inj_n
                                         ▲ itest, test_en                                       (tester clock)
```

Light on `pd` makes the differential output positive at the TIA, the buffer and the limiting amplifier, and makes the slicer's `q` high. The `inj_p` switch sinks from the dummy input, so `inj_p` high reads as light. The TIA's second stage is AC-coupled from its first, and the offset canceller steers the second stage's gate bias through `adjp` and `adjn`. The buffer's outputs are the internal nets `bufp` and `bufn`, where every row of the specification is read.

## Results

Release 5 adds the limiting amplifier on transistors behind the buffer, moves the slicer to its output so that test mode covers it, and reads the eye at both outputs. Its last change sets the TIA's damping for the tails at full current, so that the chain keeps its peaking row with slow devices at 1.26 V as well. The tables are from one whole `signoff run signoff/serlux.toml` on a clean clone of commit 0a4550c on 8 cores. The TIA core is extracted from its layout (Magic, capacitance only) in every bench, and the other blocks, the limiting amplifier among them, are schematics with estimated wire loads. signoff's own table calls these rows schematic, since not every block is drawn. The `tia_loop`, `model`, `logic` and `flow` figures come from the project's own commands, on the same extracted core where they simulate the chain. The corners are tt (1.2 V, 27 C), ss_hot and ss_cold (1.14 V, 85 and 0 C, resistors and capacitors at wcs) and ff_cold and ff_hot (1.26 V, 0 and 85 C, bcs).

The rows of the specification, read at the buffer output:

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|---|
| transimpedance at 100 MHz | at least 56 | dBohm | 61.7 | 63.8 | 62.4 | 59.6 | 61.2 | `ac` |
| 3-dB bandwidth (held out of reach in the lock) | at least 5 | GHz | 4.64 | 4.16 | 4.60 | 4.81 | 4.37 | `ac` |
| peaking | at most 2 | dB | 0.866 | 1.75 | 1.42 | 0.0729 | 0.290 | `ac` |
| low-frequency corner | at most 1 | MHz | 0.0959 | 0.0731 | 0.0613 | 0.156 | 0.191 | `ac` |
| eye height, 25 uA pp | at least 8 | mV | 21.3 | 17.4 | 21.2 | 19.4 | 18.6 | `eye` |
| eye width, 25 uA pp | at least 0.6 | UI | 0.771 | 0.641 | 0.727 | 0.842 | 0.811 | `eye` |
| input noise, 1 MHz to 7.5 GHz | at most 2 | uA | 1.68 | 1.89 | 1.60 | 1.66 | 1.92 | `noise` |
| TIA loop phase margin | at least 30 | deg | 50.6 | 46.4 | 46.5 | 57.1 | 57.2 | `tia_loop` |
| TIA common-mode loop gain, peak | at most 0.5 | V/V | 0.373 | 0.380 | 0.414 | 0.348 | 0.320 | `tia_loop` |
| offset loop phase margin | at least 60 | deg | 79.5 | 79.3 | 73.3 | 83.5 | 87.4 | `dc_loop` |
| transimpedance after start-up | at least 56 | dBohm | 61.7 | 63.8 | 62.4 | 59.6 | 61.1 | `startup` |
| test-mode errors in one PRBS7 period | at most 0 | errors | 0 | 0 | 0 | 0 | 0 | `testmode` |
| bits compared | at least 127 | bits | 127 | 127 | 127 | 127 | 127 | `testmode` |
| test-mode swing, each injector pin held alone (project row) | at least 20 | mV | 30.8 | 37.3 | 31.2 | 25.5 | 30.7 | `inject` |
| eye height, 12.5 uA pp (stretch) | at least 4 | mV | 10.7 | 8.70 | 10.6 | 9.69 | 9.32 | `eye_small` |
| eye width, 12.5 uA pp (stretch) | at least 0.5 | UI | 0.742 | 0.601 | 0.704 | 0.808 | 0.767 | `eye_small` |
| output offset, 30 mismatch samples at tt, worst | at most 10 | mV | 6.85 |  |  |  |  | `offset` |
| supply power, test mode off | at most 28 | mW | 20.9 |  |  |  |  | `power` |
| model bandwidth against the chain | at most 10 | % | 1.58 | 2.75 | 2.00 | 0.210 | 0.353 | `model` |
| controller bench failures, around the model | at most 0 | failures | 0 |  |  |  |  | `logic` |
| controller outputs unknown after reset, Icarus | at most 0 | outputs | 0 |  |  |  |  | `logic` |
| controller routing violations | at most 0 | violations | 0 |  |  |  |  | `flow` |
| controller setup slack, slow Liberty, 5% derate | at least 0 | ns | 0.249 |  |  |  |  | `flow` |
| controller hold slack, slow Liberty, 5% derate | at least 0 | ns | 0.355 |  |  |  |  | `flow` |
| controller setup slack, fast Liberty, 5% derate | at least 0 | ns | 0.600 |  |  |  |  | `flow` |
| controller hold slack, fast Liberty, 5% derate | at least 0 | ns | 0.117 |  |  |  |  | `flow` |

The supply and temperature ranges cross the locked corners, which pair slow devices only with 1.14 V and fast devices only with 1.26 V. Six rows of the project's configuration run `ac` and `noise` at the other pairings, slow devices with wcs passives and fast devices with bcs passives, against the specification's limits:

| row | limit | unit | slow, 1.26 V, 0 C | slow, 1.26 V, 85 C | fast, 1.14 V, 0 C | fast, 1.14 V, 85 C | bench |
|---|---|---|---|---|---|---|---|
| transimpedance at 100 MHz | at least 56 | dBohm | 63.0 | 64.4 | 59.1 | 60.7 | `ac` |
| peaking | at most 2 | dB | 1.50 | 1.87 | 0.143 | 0.352 | `ac` |
| input noise, 1 MHz to 7.5 GHz | at most 2 | uA | 1.54 | 1.81 | 1.69 | 1.95 | `noise` |

The bandwidth row misses at every corner (4.16 to 4.81 GHz). The lock holds it out of reach after eleven recorded attempts (`doc/failures.md`, with a record of each of the last three in `doc/reach/`), and it is printed with its best figures. Every other row is met. With slow devices at 1.26 V and 85 C the chain used to peak 2.008 dB, over its row (`ac` on the netlists of 9ce614f, TIA core extracted), and the first-stage loads and the feedback resistors were shortened (`doc/design.md`, Damping over the supply range). Against release 5's first CI run (29ae4e7) that change lowered the peaking by 0.09 to 0.15 dB at tt and the slow corners and raised the bandwidth by 0.01 to 0.06 GHz at every corner. It also moved six figures the wrong way by more than 1%, all inside their rows: the test-mode swing is 3% lower, the offset's worst sample is 6.85 mV against 6.29 mV, the low-frequency corner is 2 to 3% higher and the model's bandwidth error 0.1 to 0.2 points higher at tt and the slow corners, and at the fast corners the common-mode loop is 1.6 to 1.8% higher and the peaking 0.002 to 0.015 dB higher. At the fast corners the peaking is still 0.07 to 0.12 dB above release 4's (a42e270), because the slicer's isolated input no longer damps the buffer output (`doc/design.md`, What the amplifier did to the chain). The power includes the limiting amplifier's 8.6 mA (20.9 mW in all at tt). The stretch bandwidth (6 GHz at tt) is missed, and the small eye (stretch) is met at every corner.

The limiting amplifier's rows are the project's own, since the specification names the amplifier as later work:

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|---|
| gain at 100 MHz | at least 24 | dB | 25.1 | 23.5 | 27.1 | 25.0 | 21.2 | `la_ac` |
| 3-dB bandwidth | at least 5 | GHz | 3.24 | 3.16 | 3.26 | 3.28 | 3.33 | `la_ac` |
| low-frequency corner, four couplings | at most 0.4 | MHz | 0.200 | 0.167 | 0.140 | 0.274 | 0.328 | `la_ac` |
| input capacitance a side at 5 GHz | at most 24.7 | fF | 24.1 |  |  |  |  | `la_ac` |
| limited swing, peak to peak differential | at least 400 | mV | 576 | 511 | 634 | 573 | 424 | `la_limit` |
| worst tail margin over the limited pattern | at least 50 | mV | 122 | 60.2 | 84.2 | 166 | 145 | `la_limit` |
| output offset, 30 mismatch samples at tt, worst | at most 25 | mV | 8.20 |  |  |  |  | `la_offset` |
| eye height at its output, 25 uA pp | at least 200 | mV | 167 | 69.1 | 183 | 159 | 100 | `eye` |
| eye width at its output, 25 uA pp | at least 0.55 | UI | 0.780 | 0.546 | 0.646 | 0.902 | 0.856 | `eye` |
| eye width at its output, 12.5 uA pp (stretch) | at least 0.5 | UI | 0.781 | 0.548 | 0.647 | 0.903 | 0.857 | `eye_small` |

The limiting amplifier's stages reach 11 to 18 GHz of gain-bandwidth (`make stages` on 29ae4e7, schematic) against the 25 GHz that the plan's sums need, so it reaches 3.16 to 3.33 GHz. Its gain misses 24 dB at ss_hot and ff_hot, and the eye at its output misses its height row at every corner and its width row at ss_hot (0.546 UI). A design at a lower current density met the gain row everywhere, but its eye closed at ss_hot, so the denser one was kept. These lines are listed in `signoff/pending` with their best figures, and the five attempts are in `doc/failures.md`.

The bandwidth rows are held out of reach in the locked limits files, each with three recorded attempts that signoff reads from `doc/reach/`.

The drawn core alone is judged by `signoff run signoff/tia.toml`. On the same clone it had no DRC error, matched in LVS and caught its planted layout fault, and `tia_ac`, the extracted core alone with the detector, buffer and next stage, read 4.30 GHz at ss_hot to 5.12 GHz at ff_cold (4.29 to 5.08 GHz in the CI run of 29ae4e7, before the damping change), under its 5 GHz row at four corners. The core is 120.5 by 116.2 um (0.014 mm2). Both configurations end SIGNOFF OPEN, with only listed items failing.

The `logic` and `flow` rows are judged once, with no corner: the controller's benches run on the model fitted at tt, and the flow loads its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The model covers the chain up to the buffer, and its figures are its bandwidth against the chain's at the same corner.

`.ci/run` took 20.3 minutes on 8 cores on a clean clone of 29ae4e7, release 5's first CI run, with an empty HOME and `../shared` beside it: the Python environment half a minute, the unit tests 2.4 minutes, the controller's bench, the cosimulation build and the layout under a minute, the spec check of `signoff/serlux.toml` 16.2 minutes (`testmode` at 378 to 445 s a corner, `eye` and `eye_small` at 365 to 415 s), its six planted faults 1.0 minute, and the rest under a minute. All six faults were caught through their rows (disconnected injector, buffer tail, feedback resistors at half length, the TIA's coupling capacitors and the limiting amplifier's second coupling capacitors each a hundredth of their area, checker at a fixed latency), and so was the layout fault of `signoff/tia.toml`. On 0a4550c the spec check of `signoff/serlux.toml` took 13.2 minutes and its six faults 51 s, each caught through its own row (`signoff run` on a clean clone, outside CI).

Runs outside CI on this release's netlists are recorded in `doc/design.md`. With the TIA's new loads, `stages`, `tia_loop`, `startup`, `ac` and `noise` were run again on the schematic of 0a4550c. Before that change, on 29ae4e7, the runs were the limiting amplifier's stage sums (`make stages`), `testmode` at ss_cold (0 errors, 127 bits, 368 s with the TIA core extracted) and the reference at 80, 120 and 140 uA (`make references`, every tail of the limiting amplifier keeps 77 mV or more at 80 uA, but at 120 uA the worst keeps 41 mV at ss_hot, and the limited swing falls to 355 mV at ff_hot at both, which is listed as open). The crossed corners of `make crossed`, `make testmode-mismatch`, the sensitivity run with Rs = 250 ohm, the overload sweep and the model's long runs were made on commit 6b8fbb8 (release 4) and were not repeated with the limiting amplifier or the TIA's new loads in place. Their figures at the buffer output stand for this release only as far as the table above shows the chain unchanged, and the datasheet gives them.

![Limiting amplifier output, typical](doc/la_eye_tt.png)

The limiting amplifier's eye is drawn from the `eye` output of the run of 0a4550c at tt by `scripts/plot_eye.py`. The buffer's eye and the chain response below are the datasheet's curves, drawn from the CI run of f244926 (release 4). Against that run the table above has 0.03 to 0.12 dB less peaking at tt and the slow corners and 0.01 to 0.07 GHz more bandwidth at every corner (`make datasheet-plots` on a run folder draws them all again).

![Typical eye at the buffer output](doc/eye_tt.png)

![Transimpedance over corners](doc/ac_corners.png)

Rows not met, and plan aims not met, are listed in `signoff/pending`, which CI prints. The design is described in `doc/design.md`, design failures with their causes and fixes are in `doc/failures.md`, and the review of the plan with the run that covers each finding is in `doc/design_review.rst`. The datasheet (`doc/datasheet.md`) is still that of release 4, and release 6 brings it up with the limiting amplifier.

## Blocks

| block | file | ports | current at tt |
|---|---|---|---|
| TIA | `spice/tia.spice` | vdd vss inp inn outp outn vbn adjp adjn | 4.0 and 2.3 mA in the tails, about 0.1 mA in the bleeder references and the replica |
| DC offset canceller | `spice/dc_offset.spice` | vdd vss senp senn adjp adjn vbn | about 30 uA |
| CML buffer | `spice/cml_buffer.spice` | vdd vss inp inn outp outn vbn | 2.5 mA |
| limiting amplifier | `spice/limiting_amp.spice` | vdd vss inp inn outp outn vbn | 8.4 mA in the four tails, 125 uA in the replicas |
| test injector | `spice/test_injector.spice` | vdd vss itest en selp seln injp injn | 25 uA, none with en low |
| slicer | `spice/slicer.spice` | vdd vss inp inn clk q qb | no static current |
| bias | `spice/bias.spice` | vdd vss ibias vbn | 100 uA reference |
| top level | `spice/rx_top.spice` | vdd vss pd pd_dummy outp outn ibias itest test_en inj_p inj_n clk_slice q qb | |
| test controller | `rtl/test_controller.sv`, flow in `flow/` | clk rst_n test_en slice shift inj_p inj_n scan_out done | 250 MHz |

The TIA core is drawn by `layout/tia.py` from the kit's PCells (`make layout` writes `build/layout/tia.gds`), and `signoff/serlux.toml` simulates it extracted in every chain bench. `signoff/tia.toml` checks its DRC and LVS and runs `tia_ac`, the drawn core alone with the detector, the buffer and the next stage.

![TIA core layout](doc/tia_layout.png)

The limiting amplifier is judged alone by `la_ac` (gain, bandwidth, low corner and input capacitance, driven through the buffer's 190 ohm loads into the next-stage model and the slicer), `la_limit` (the limited swing and every tail's margin over a 40 mV pp PRBS7 pattern) and `la_offset` (30 mismatch samples at tt), and in the chain by `eye`, `eye_small`, `testmode` and `stages`.

The benches are plain ngspice decks in `benches/`, except the commands: `tia_loop` (`scripts/tia_loop.py`) opens the feedback resistors of the TIA netlist supplied by signoff, `model` (`scripts/model_bench.py`) fits and runs the real-number model in `model/`, and `logic` (`scripts/logic_bench.py`) runs the controller's benches around that model. Block benches for the slicer, the injector, the detector fit and the kit resistors' noise are in `benches/blocks/`, and the tests in `tests/` run them with known-answer checks of their measurements. The detector and the next-stage load are bench models in `benches/models/`, and the PRBS7 stimuli in `benches/stimuli/` are generated by `scripts/prbs.py` (`make stimuli`).

## Setting up and running

The project needs ngspice 45, Icarus Verilog, Verilator 5 (for the real-number model), KLayout's Python module, Magic and Netgen (for signoff's DRC, LVS and extraction), Python 3 with its venv module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The Python packages in `requirements.txt` are installed by `make venv` into `build/venv`, since a distribution's own python3 refuses pip installs (PEP 668), and every make target puts that environment first on PATH, so the benches' post scripts run in it too. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

All tests (unit tests, the controller's Icarus bench, the layout, then `signoff run` on `signoff/serlux.toml` and `signoff/tia.toml`):

    make test

The unit tests run on one pytest worker per core, at most 8 (`make unit WORKERS=2` sets another count). A single bench at one corner runs with `signoff sim signoff/serlux.toml BENCH --corner C`, and `--schematic` runs it on the TIA schematic in place of the drawn core.

| target | what it does |
|---|---|
| `make venv` | the project's Python packages in `build/venv`; every target that runs Python makes it first |
| `make layout` | draws the TIA core into `build/layout/tia.gds` |
| `make layout-png` | the layout picture, `doc/tia_layout.png` |
| `make eye` | the typical eye and its plots at the buffer and limiting amplifier outputs, `doc/eye_tt.png` and `doc/la_eye_tt.png` |
| `make plots` | the chain response at every corner, `doc/ac_corners.png` |
| `make stages` | stage gains, poles and every tail's headroom of the TIA, the buffer and the limiting amplifier, normal and test mode, on the schematic |
| `make references` | `stages`, `tia_loop`, `startup` and `la_limit` with the bias reference at 80, 120 and 140 uA |
| `make crossed` | the chain benches at four crossed corners (`benches/crossed/crossed.toml`) |
| `make testmode-mismatch` | `testmode` over 30 mismatch samples at tt, each sample written to `build/testmode_mismatch.txt` |
| `make stimuli` | regenerates the PRBS7 stimuli with `scripts/prbs.py` |
| `make model-runs` | the `model` and `noise` benches at every corner, into `build/signoff/model` |
| `make model-prbs15` | the model's PRBS15 eye at 10 Gb/s with noise at every corner, into `build/model_prbs15.txt` |
| `make model-prbs31` | the first 2^20 bits of PRBS31 through the model with noise at every corner: eye, errors and the droop over the longest run, into `build/model_prbs31.txt` |
| `make model-wander` | the model's baseline wander over runs of 72, 1000 and 10000 identical bits, into `build/model_wander.txt` |
| `make overload` | the largest average photocurrent at which the eye stays 8 mV and 0.6 UI open at tt and ss_hot (`overload` bench, TIA core extracted), into `build/overload.txt` |
| `make sensitivity` | `ac`, `noise`, `eye` and `model` at the five corners with the detector's Rs at 250 ohm and Ctr refitted (`benches/sensitivity/rs250.toml`, TIA core extracted) |
| `make datasheet RUN=folder RUN_NAME="..."` | writes `doc/datasheet.md` with `scripts/datasheet.py` from a run's spec tables, the sensitivity run, the overload sweep and the model's long runs, and draws the datasheet's curves from that run |
| `make flow` | the test-mode controller through the stock OpenROAD flow into `build/flow`, with its routed figures |
| `make logic-model` | the controller around the model fitted at tt, and its Icarus reset test, as the `logic` bench |

The configurations of `make crossed`, `make testmode-mismatch` and `make sensitivity` lie outside `signoff/`, so CI does not run them. The `overload` bench is in `signoff/serlux.toml`, but no row reads it, so CI does not run it either.
