Design review
=============

Before any circuit was designed, reviewers who saw only the specification and the plan worked concrete cases through it. This table keeps each finding, what was changed, and the run that now covers it. A second reading of the plan added one case on the noise budget (row 13). Release numbers refer to the project's three releases.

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
     - The first cut is set from the whole chain with the real detector admittance and both stage poles (doc/design.md). The model will carry the Rs-Cj branch and both poles.
     - ``ac`` at every corner now; ``model`` in release 3 (pending).
   * - 2
     - With Rs = 250 ohm the detector was RC limited, unlike the reference's transit-limited one.
     - high
     - Rs = 100 ohm, Ctr fitted to 4.70 GHz into 50 ohm (transit pole 5.33 GHz). The Rs = 250 ohm refit (Ctr = 19.490 fF) is kept for the datasheet's sensitivity run.
     - ``tests/test_photodiode.py``; the sensitivity run comes with the datasheet (pending).
   * - 3
     - A stage near gm/Id = 10 reaches about 9 GHz of gain-bandwidth, far from what the peaking needs.
     - high
     - Pairs near gm/Id = 7, PMOS bleeders for 40% of the branch, rppd loads and cmim neutralisation. Reached 18.7 and 12.9 GHz at tt, short of the 22 GHz aim.
     - ``stages`` bench at tt, ss_hot and ss_cold (doc/design.md).
   * - 4
     - A self-synchronising checker passes a stuck slicer.
     - high
     - The controller compares each decision with the bit it sent, at a latency found in training, and counts ones.
     - ``tests/controller`` (stuck low 64, stuck high 63, inverted 127 errors); the injector fault in release 2 (pending).
   * - 5
     - The test path inverts when wired by pin name.
     - medium
     - One sign convention. The ``injp`` switch sinks from the dummy input.
     - The static step in ``testmode`` (a wrong sign adds an error) and ``phase_deg`` in ``ac``.
   * - 6
     - The rsil spread was missing from the corner budgets.
     - medium
     - Corners run from release 1. rsil loads were tried and dropped (the output common mode fell 0.2 V at ss_hot).
     - ``ac`` at ss_hot and ff_cold.
   * - 7
     - A 12.5 uA steered tail gave less swing than the slicer offset.
     - medium
     - 25 uA tail mirrored 1:1, slicer offset sigma of 3 mV at most.
     - ``testmode`` at every corner; the 30-sample test-mode run is a make target for release 2 (pending).
   * - 8
     - The offset loop gain was 6, not 10, and its second pole peaked the response near 1 MHz.
     - medium
     - Two-stage error amplifier (about 55 dB), second pole near 3 MHz, rhigh degeneration, and a 15 pF sense capacitor so the crossover sits near 0.1 MHz. ``ac`` counts peaking from 10 kHz up, so the loop's bump is judged.
     - ``ac`` (f_low_mhz, peaking_db) at every corner; ``dc_loop`` in release 2 (pending).
   * - 9
     - One probe cannot measure the differential offset loop.
     - medium
     - Probes on both sense lines, driven in antiphase.
     - ``dc_loop`` with a test on a known RC loop, release 2 (pending).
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
     - One PRBS7 period a corner after a 32-bit training window; planted faults will aim at ``ac`` and ``offset``. Each corner still takes 5.6 to 6.1 minutes, over the 5-minute budget.
     - Run time of ``testmode`` recorded in the README.
   * - 13
     - Bleeder, load and second-stage noise were missing from the noise budget, which put ss_hot above 2 uA.
     - medium
     - Open. The canceller's noise was cut (its second pole moved to 3 MHz). Longer bleeders and a wider second pair made it worse. ss_hot reads 2.25 uA and ff_hot 2.21 uA.
     - ``noise`` at ss_hot; listed in ``signoff/pending``.
