# TIA core alone, release 3: inputs between the facing pair rows

After the headroom redesign the core was drawn again, and that first drawing had 13.5 and 14.6 fF on the inputs and about 34 fF on each first-stage drain, which took the extracted noise at ss_hot to 2.21 uA. The floorplan recorded here is the one that followed. It was drawn at the end of release 2 and kept through release 3, which only added the names d1p and d1n to it for the model's probes (6065ee1).

## What was changed

The two rows of the input pair face each other, and each feedback resistor is one straight rsil lying in the band between them, with its input head at the middle (6507ce7 and the layout commits after it). The resistors themselves make the feedback crossing. The pair's drains cross its fingers in Metal2 instead of tabbing out beside the sources, the inner pair gates share a joined strap, and the input neutralisation capacitors sit on the input heads. The core grew to 125.5 by 64.6 um, past the plan's 80 by 80 um, and extracted 472 fF of wiring against 491 fF for the previous floorplan drawn from the same schematic. The inputs carry 7.8 fF each (12.5 and 13.5 fF before), and d1n and d1p carry 24.9 and 24.8 fF (30.8 and 29.7 fF before).

## Figures

| `tia_ac` bandwidth (GHz) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| this floorplan, final schematic, extracted | 4.24 | 3.87 | 4.15 | 4.44 | 4.29 |
| this floorplan, earlier schematic, extracted | 4.27 | 3.90 | 4.18 | 4.48 | 4.33 |
| previous floorplan, earlier schematic, extracted | 4.22 | 3.84 | 4.13 | 4.43 | 4.28 |
| earlier schematic | 4.59 | 4.32 | 4.54 | 4.69 | 4.63 |

The corners are tt (1.2 V, 27 C), ss_hot and ss_cold (1.14 V, 85 and 0 C, wcs passives) and ff_cold and ff_hot (1.26 V, 0 and 85 C, bcs passives). Every extracted figure is of the drawn core, extracted by Magic (capacitance only).

The first row is from the whole CI run with the TIA core extracted that closed release 2 (its results are in 2dcf421, and the notes do not name the commit it ran on). Release 3's CI run of 5939a35 read the same 3.87 GHz at ss_hot to 4.44 GHz at ff_cold, and its figures at tt, ss_cold and ff_hot were not written down. The locked summary of this record names a CI run of 05d4a8c, but the notes of 05d4a8c give their table from the CI run of 5939a35, and no run of 05d4a8c itself is recorded.

The other three rows are from one `signoff run signoff/tia.toml -j 3` outside CI and from `signoff sim signoff/tia.toml tia_ac` on the previous GDS and with `--schematic`, recorded in 1319335. They came before the last schematic change of release 2 (xn1a and xn1b from 2.2 to 1.7 um and more canceller degeneration, 3e19809), and the notes give no schematic row after it.

## What it showed

The floorplan gained about 0.05 GHz at every corner, and the wiring still cost 7% of the core's bandwidth at tt and 10% at ss_hot. The row was already missed by the schematic, because the two stages were coupled at DC and each tail's headroom at 1.14 V was set by the other stage's drop. The model's fit at tt put the stage gains at 2.4 and 1.6, a core gain near 3.8 (the notes do not say whether that fit ran on the schematic or the extracted core). Release 4 AC-coupled the second stage to remove that limit.
