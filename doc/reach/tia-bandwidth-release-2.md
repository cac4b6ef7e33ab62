# TIA core alone, release 2: the first drawn core and its input wiring

The `tia_ac` bench judges the drawn TIA core by itself, extracted by Magic (capacitance only), dark and without the canceller, with the photodiode model and dummy, the bias, the CML buffer and the next-stage model. The core was first drawn early in release 2, by the layout script from the kit's PCells, on the first-cut schematic of release 1. The six estimated wire loads left the schematic at the same time.

## What was changed

In the first drawing both inputs ran to both resistor columns (the feedback resistors in three rsil segments and the neutralisation capacitors, mirrored in two columns), so inp and inn shared 8 fF. That drawing read 5.33 GHz at tt in `tia_ac`, against 6.44 GHz for the schematic, and 4.22 GHz at ss_hot. The history does not name the run of the 5.33 and 4.22 GHz figures, and that drawing's figures at the other corners were not kept.

The redraw runs each input to one column only (2.4 fF between them, 22c6a58) and puts the row tracks on a 0.9 um pitch (02ef06b). The core measured 67.8 by 38.7 um with 169 fF of wiring, had no DRC error and matched in LVS.

## Figures

| `tia_ac` bandwidth (GHz) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| redrawn core, extracted | 5.59 | 4.45 | 5.15 | 6.05 | 4.98 |
| schematic | 6.44 | 5.20 | | | |

The corners are tt (1.2 V, 27 C), ss_hot and ss_cold (1.14 V, 85 and 0 C, wcs passives) and ff_cold and ff_hot (1.26 V, 0 and 85 C, bcs passives). The extracted row is from one `signoff run signoff/tia.toml` outside CI (18 s), recorded in the design notes of 392cf1d, and the schematic figures from `signoff sim signoff/tia.toml tia_ac --schematic` on the same schematic. Neither names the commit it ran on. The schematic's figures at ss_cold, ff_cold and ff_hot were not kept.

## What it showed

The redraw took ss_hot from 4.22 to 4.45 GHz, and the wiring still cost about 0.85 GHz at tt. The largest loads were d1n and d1p (about 25 fF each) and inp and inn (11 to 13 fF). The row was missed at ss_hot and ff_hot.

This core was not kept. The headroom redesign later in release 2 put every tail in saturation with a wide second pair, which moved the first stage's pole at ss_hot from 6.0 to 3.9 GHz on the schematic and left the core far below these figures, so the core was drawn again for it (see the record of release 3).
