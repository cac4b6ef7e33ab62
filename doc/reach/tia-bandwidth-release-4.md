# TIA core alone, release 4: the coupled core with the plates on d1

Release 4 AC-coupled the second stage through 2.4 pF cap_cmim capacitors and biased its gates from a replica, so the core had to be drawn again (508069b). The floorplan keeps release 3's band of inputs between the facing pair rows and adds the coupling capacitors, the gate-bias resistors and the replica above the first stage. This is the core of releases 4 and 5.

## What was changed

The kit puts a cap_cmim's first node on its TopMetal1 plate, and the schematic names the gate first, so each coupling capacitor's Metal5 bottom plate, which carries most of the plate's capacitance to the substrate, sits on d1. The other order drew 26 fF on each gate and 26 fF on each drain, and this one draws 14 fF and 38 fF, a little less in all. Both neutralisations were retuned on the extracted netlist to 4.4 fF, because the schematic's 8.6 and 14 fF peaked the drawn core 2.36 dB at ss_hot, over the 2 dB peaking row (1.82 dB after the retune). The tails are drawn in 10 um fingers, and they went from 2 to 2.5 uA/um (9b4358d) to hold the drawn core's common-mode loop under its row.

In the CI run of 9b4358d the core measured 123.5 by 116.2 um and extracted 680 fF of wiring. The inputs carry 8.7 fF each, d1n and d1p 37.8 and 37.6 fF with the bottom plates, the second-stage gates 13.8 fF each and the outputs 26.2 and 27.2 fF.

## Figures

| `tia_ac` bandwidth (GHz) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted, tails at 2.5 uA/um | 4.85 | 4.29 | 4.84 | 5.08 | 4.55 |
| extracted, tails at 2 uA/um | 4.87 | 4.30 | 4.84 | 5.09 | 4.56 |
| schematic | 5.29 | 4.83 | 5.38 | 5.36 | 4.86 |

The corners are tt (1.2 V, 27 C), ss_hot and ss_cold (1.14 V, 85 and 0 C, wcs passives) and ff_cold and ff_hot (1.26 V, 0 and 85 C, bcs passives). The extracted rows are of the drawn core, extracted by Magic (capacitance only).

The first row is from `signoff run signoff/tia.toml` in the CI run of 9b4358d, which also found no DRC error, matched in LVS and caught the planted layout fault. The CI run of f244926 kept that circuit and read 4.29 GHz at ss_hot, 4.85 GHz at tt and 5.08 GHz at ff_cold, and its figures at ss_cold and ff_hot were not written down apart from the range. The CI run of 29ae4e7 (release 5) read the same range.

The second row is from `signoff run signoff/tia.toml` outside CI, recorded in 508069b without a commit named. The schematic row is from `signoff sim signoff/tia.toml tia_ac --schematic`, recorded in the same notes while the tails were at 2 uA/um, and the notes give no schematic row for 2.5 uA/um.

## What it showed

The coupling took the core alone from 3.87 to 4.29 GHz at ss_hot, and it meets 5 GHz only at ff_cold. The drawn wiring costs 5 to 11% of the bandwidth, most at ss_hot. The schematic already misses the row at ss_hot and ff_hot, so the drawing alone cannot close it. The first tail and the buffer's tail sit at the output common mode less a Vgs, and at 1.14 V they bound the second stage's drop and the core gain.
