Design review
=============

Before any circuit was designed, reviewers who saw only the specification and the plan worked concrete cases through it. This table keeps each finding, what was changed, and the run that now covers it. A second reading of the plan added one case on the noise budget (row 13), a second round after release 1 added rows 14 to 19, a third round after release 3, on the coupled second stage, added rows 20 to 24, a fourth round after release 4, on the limiting amplifier, added rows 25 to 27, and row 28 came after release 5. Release numbers refer to the project's five releases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A lumped Cj and a one-pole core misjudge the TIA's damping. With Rs = 250 ohm the lumped model read 40% high and the chain fell to 4.69 GHz.
     - high
     - The first cut is set from the whole chain with the real detector admittance and both stage poles (doc/design.md). The real-number model carries the Rs-Cj branch and both stage poles, each fitted where the stage works in the chain.
     - ``ac`` and ``model`` at every corner (the model's bandwidth within 1.0 to 2.1% of the chain's).
   * - 2
     - With Rs = 250 ohm the detector was RC limited, unlike the reference's transit-limited one.
     - high
     - Rs = 100 ohm, Ctr fitted to 4.70 GHz into 50 ohm (transit pole 5.33 GHz). The Rs = 250 ohm refit (Ctr = 19.490 fF) is kept for the datasheet's sensitivity run.
     - ``tests/test_photodiode.py``; the sensitivity run comes with the datasheet (pending).
   * - 3
     - A stage near gm/Id = 10 reaches about 9 GHz of gain-bandwidth, far from what the peaking needs.
     - high
     - First cut: pairs near gm/Id = 7, PMOS bleeders, rppd loads and cmim neutralisation (18.7 and 12.9 GHz at tt). Release 2 gave the tails their headroom (row 14), and the second pair's width now holds the stages to 9 to 14 GHz over the corners (``stages``, schematic). Open: the bandwidth row is missed (doc/design.md, What the headroom cost).
     - ``stages`` at every corner; ``ac`` (bandwidth, listed in ``signoff/pending``).
   * - 4
     - A self-synchronising checker passes a stuck slicer.
     - high
     - The controller compares each decision with the bit it sent, at a latency found in training, and counts ones.
     - ``tests/controller`` and the ``logic`` bench around the model (stuck low 64, stuck high 63, inverted 127 errors); the ``injector_disconnected`` fault, caught by ``testmode``, and the ``checker_latency_one`` fault, caught by ``logic``.
   * - 5
     - The test path inverts when wired by pin name.
     - medium
     - One sign convention. The ``injp`` switch sinks from the dummy input.
     - The static step in ``testmode`` (a wrong sign adds an error) and ``phase_deg`` in ``ac``.
   * - 6
     - The rsil spread was missing from the corner budgets.
     - medium
     - Corners run from release 1. In release 2 the loads are rsil and track RF, with the tails in saturation (row 14).
     - ``ac`` at ss_hot and ff_cold.
   * - 7
     - A 12.5 uA steered tail gave less swing than the slicer offset.
     - medium
     - 25 uA tail mirrored 1:1, slicer offset sigma of 3 mV at most.
     - ``testmode`` at every corner; ``make testmode-mismatch`` over 30 samples at tt, recorded in doc/design.md.
   * - 8
     - The offset loop gain was 6, not 10, and its second pole peaked the response near 1 MHz.
     - medium
     - Two-stage error amplifier (about 55 dB), second pole near 3 MHz, rhigh degeneration, and a 15 pF sense capacitor so the crossover sits near 0.1 MHz. ``ac`` counts peaking from 10 kHz up, so the loop's bump is judged.
     - ``ac`` (f_low_mhz, peaking_db) and ``dc_loop`` at every corner.
   * - 9
     - One probe cannot measure the differential offset loop.
     - medium
     - Probes on both sense lines, driven in antiphase.
     - ``dc_loop``; ``tests/test_loop_gain.py`` runs the same probes on a differential loop of known margin.
   * - 10
     - The noise budget left out Rs and the input-node capacitance.
     - medium
     - Rs noise kept, Cp kept small, noise run at every corner from release 1.
     - ``noise`` at every corner; ``tests/test_resistor_noise.py`` (4kT/R of rsil, rppd and rhigh).
   * - 11
     - The noise conversion read 1000 times too large.
     - low
     - 50 uA/V throughout.
     - ``tests/test_bench_measures.py`` runs the ``noise`` bench's measurement on resistors of known noise.
   * - 12
     - The test-mode run did not fit the CI time.
     - low
     - One PRBS7 period a corner after a 32-bit training window. In release 2 the bench runs at the chain's own trtol, 2.5 to 2.8 minutes a corner on the schematic. With the TIA core extracted it takes 8 to 10 minutes a corner in CI at ngspice's default reltol, over the plan's 5. The circuit fault aims at ``ac``.
     - Run time of ``testmode`` recorded in the README.
   * - 13
     - Bleeder, load and second-stage noise were missing from the noise budget, which put ss_hot above 2 uA.
     - medium
     - Release 2 rebuilt the budget from the measured shares (row 17) and chose the noise row over bandwidth. The schematic reads 1.97 uA at ss_hot and 1.95 uA at ff_hot.
     - ``noise`` at every corner.
   * - 14
     - The TIA's common-mode loop, positive through RF, was near latching: 0.72 at ss_hot and 0.86 at ss_cold, 1.17 with the reference 10% high, and a dead start with 40% more.
     - high
     - Tails at about 4 uA/um from a widened bias diode, a second pair near gm/Id = 11 and rsil loads, so every tail keeps at least 58 mV above ``vdss``. The loop now peaks at 0.08 at ss_hot and 0.13 with the reference at 120 uA.
     - ``tia_loop`` (in phase) and ``startup`` at every corner; runs with the reference at 80, 120 and 140 uA recorded in doc/design.md.
   * - 15
     - A tail-voltage line did not protect the common-mode row, and test mode takes more from the first tail.
     - high
     - A saturation margin, Vds less the model's ``vdss``, for every tail, printed in normal and test mode.
     - ``stages`` (``stage1_margin`` to ``test_buffer_margin``) at every corner; ``testmode`` at every corner.
   * - 16
     - Two of three headroom fixes moved the wrong tail, and a common-mode feedback loop cannot lower a peak row.
     - high
     - No common-mode feedback loop was added. The second tail's headroom comes from a lower Vgs2 and a small first-stage drop, and the first tail's from second-stage bleeding.
     - ``tia_loop`` in phase from 1 kHz to 100 GHz; ``startup`` at 80, 120 and 140 uA.
   * - 17
     - Heavy first-stage bleeders push the noise up, and the budget left out bleeders and loads.
     - high
     - First-stage bleeders carry a fifth of the branch with about a tenth of the pair's gm. The sizes were searched with the noise of every corner in the score.
     - ``noise`` at every corner.
   * - 18
     - The extraction allowance did not fit the bandwidth and peaking lines.
     - medium
     - The core is drawn with RF as one straight resistor and the d1 to output coupling under 1 fF. The bandwidth row is missed on the schematic already (row 3), so the allowance is not met.
     - ``ac`` on the extracted core at every corner (``signoff/serlux.toml`` simulates the drawn tia).
   * - 19
     - LVS of the drawn core failed as first written: the subcircuit held the bleeder reference and six ideal wire loads.
     - medium
     - The whole subcircuit is drawn, with each bleeder reference beside its bleeders, and the wire loads left the schematic.
     - ``signoff run signoff/tia.toml`` (DRC, LVS).
   * - 20
     - The gate-bias network's pole is fc/(1 + A0), not fc, so the offset loop as planned kept about 30 degrees and the chain would peak 4 to 6 dB near 30 kHz.
     - high
     - Rb is about 25 kohm with Ra at 20 kohm, for a pole near 0.2 to 0.3 MHz at the highest-gain corner. The first coupled chain showed the case (a loop gain of 34, 36 to 48 degrees, 4 to 5 dB of peaking near 0.15 MHz), and the canceller now has one amplifier stage and 350 kohm of degeneration, for a loop gain near 10 and a crossing at a fifth of the pole.
     - ``dc_loop`` (locked, at least 60 degrees) and ``ac`` (``f_low_mhz``, ``peaking_db`` from 10 kHz) at every corner. The droop over PRBS31's 31-bit run, 0.05 to 0.17% in the model, and the wander runs are recorded in doc/design.md (``make model-prbs31``, ``make model-wander``).
   * - 21
     - The extraction allowance did not close, and the coupling capacitors' plates were left out.
     - high
     - The schematic carried 15 fF on each gate node until the core was drawn, and the drawn core carries the real plates. The bandwidth aim of 5.8 GHz at ss_hot was not reached (attempts 8 to 11 in doc/failures.md).
     - ``ac`` at ss_hot on the schematic with the plate loads, then on the extracted core at every corner.
   * - 22
     - The first input device loses its margin with the average light applied.
     - medium
     - The first pair's margin is read with the 12.5 uA average applied, on the worse side, and the first loads are rppd, so the pair keeps at least 63 mV at every corner.
     - ``stages`` (``pair1_margin``, ``test_pair1_margin``) at every corner, and with the reference at 80 and 120 uA (``make references``). The eye with the average raised is ``make overload``, recorded in doc/design.md.
   * - 23
     - The buffer's tail falls with the output common mode.
     - medium
     - ``stages`` prints the buffer's margin beside t1. Both tails mirror vbn at 2.5 uA/um, which lowered their saturation voltage by about 20 mV, and the buffer pair is a little wider. At ss_hot the first tail keeps 46 mV and the buffer's 54 mV, and 40 mV for the first tail in test mode, under the plan's 50 mV (listed in signoff/pending).
     - ``stages`` at every corner, in test mode and with the reference at 80 and 120 uA.
   * - 24
     - A held test-mode level shows no signal through the coupled chain, so a sign check from an operating point fails a good die or passes a dead injector.
     - medium
     - The short ``inject`` bench starts from the idle split, holds ``inj_p`` alone and then ``inj_n`` alone for 20 ns each, and reads each level at the end of its hold against the idle level. Its row holds the smaller swing to at least 20 mV.
     - ``inject`` at every corner (row ``test_injection``), and the ``injector_disconnected`` fault aimed at it.
   * - 25
     - A 20 dB gain floor cannot turn the buffer's 17 mV inner eye at ss_hot into 200 mV, and the stage sums did not close: four equal poles give 0.43 of a stage's pole, so 5 GHz needs about 25 GHz of gain-bandwidth a stage.
     - high
     - Gain row of 24 dB at every corner and bandwidth row of 5 GHz (``la_ac``). The stages reach 11 to 18 GHz, so neither the bandwidth (3.16 to 3.33 GHz, schematic, CI run of 29ae4e7) nor the eye height at the amplifier's output (64 to 184 mV) is met, and the gain misses at ss_hot and ff_hot (23.5 and 21.2 dB) in the design kept for its eye. Five attempts are in doc/failures.md; the lines are listed as open.
     - ``la_ac`` (``la_gain``, ``la_bandwidth``) at every corner; ``eye`` (``la_eye_height``, ``la_eye_width``) at every corner with the TIA core extracted; ``stages`` prints each stage's gain, pole and gain-bandwidth.
   * - 26
     - DC-coupled 7 dB stages put the next tail 70 to 160 mV into triode at ss_hot.
     - high
     - Every stage is AC-coupled through 1 pF cap_cmim, with 1.5 Mohm rhigh gate bias behind a 20 um head segment from a replica of its own stage, and the replica's lower device is a 10 kohm rppd so the gates sit at 0.99 to 1.01 V. No offset loop. At balance every tail keeps 62 mV or more and every pair 123 mV or more at the five corners, and in test mode the amplifier's operating point does not move. With the reference at 120 uA the first tail keeps 42 mV at ss_hot, under the plan's 50 mV (listed as open).
     - ``stages`` (``la_tail*_margin``, ``la_pair*_margin``, ``test_la_tail_margin``) at every corner and with the reference at 80 and 120 uA (``make references``); ``la_ac`` (``la_low_corner``) at every corner.
   * - 27
     - With DC-coupled gates a switched pair sits deep in triode and the limited swing is three times what is needed.
     - medium
     - The output stage's I*R is about 0.32 V, for 424 to 634 mV peak to peak differential (schematic, CI run of 29ae4e7). The coupled gates sit at the replica's level plus half the input swing, and every tail keeps at least 60 mV at the limited peak. The third stage's pair still falls 10 to 20 mV into triode at the limited peak at four corners, and with the reference at 120 uA the worst tail keeps 41 mV at ss_hot and the swing falls to 355 mV at ff_hot. Both are printed, recorded in doc/design.md and listed as open.
     - ``la_limit`` at every corner (``la_swing``, ``la_tail_margin``, each pair's margin printed), and with the reference at 80 and 120 uA (``make references``).
   * - 28
     - Slow devices at 1.26 V and 85 C, which no locked corner pairs, peak the chain 2.01 dB (9ce614f, extracted).
     - low
     - First-stage loads 4.3 um, RF 57.5 um, 1.87 dB (extracted, 0a4550c).
     - Crossed-supply ``ac`` and ``noise`` rows (``peaking_slow_high_supply``).
