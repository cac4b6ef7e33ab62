# Bandwidth, attempt 11: lower tail density, faster buffer, the design kept

Attempts 9 and 10 showed that the coupled core needs headroom for the first tail and the buffer's tail more than it needs new sizes. This attempt took the headroom from the tails' saturation voltage and spent the rest on the buffer and the input neutralisation. It is the design of release 4, and release 5 keeps it.

## What was changed

Every tail was moved to a lower density, first 2 uA/um (861e130) and then 2.5 uA/um (9b4358d), which gave the first tail and the buffer's tail 20 to 28 mV at ss_hot. The buffer loads went from 240 to 190 ohm and the input neutralisation from 4.4 to 8.6 fF (425c5cf). At 2 uA/um, with those two changes, the schematic reached 4.66 to 5.13 GHz with 1.50 to 1.81 uA of noise and every margin at 45 mV or more. With xn1 at 3 um it reached 4.69 GHz at ss_hot and ff_hot, but the peaking at ss_hot rose to 1.8 dB before any wiring, so 8.6 fF was taken. The failure notes give these schematic figures from `signoff sim` runs of `ac`, `noise` and `stages` at the five corners on scratch copies that were not kept, and their figures at the single corners were not kept either. The same sizes were committed in 425c5cf.

Once the core was drawn (508069b), the 8.6 fF input and 14 fF second-stage neutralisation peaked it 2.36 dB at ss_hot, over the 2 dB row, where the schematic had read 1.33 dB. Both were retuned on the extracted netlist to 4.4 fF, the smallest the TopMetal1 rule allows, which left 1.82 dB and cost about 0.05 GHz. These three extracted figures are from runs that the notes do not name. The common-mode loop of the drawn core at 2 uA/um read 0.41 to 0.54 (CI run of 508069b), which is why the tails went on to 2.5 uA/um.

## Figures

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| bandwidth, extracted (GHz) | 4.615 | 4.15 | 4.59 | 4.751 | 4.301 | `ac`, CI run of f244926 |
| bandwidth, schematic (GHz) | 4.959 | 4.611 | 5.040 | 4.929 | 4.510 | chain figure of `model`, 9b4358d |
| peaking, extracted (dB) | 0.8989 | 1.845 | 1.549 | 0.007315 | 0.1748 | `ac`, CI run of f244926 |
| input noise, extracted (uA) | 1.671 | 1.877 | 1.59 | 1.668 | 1.929 | `noise`, CI run of f244926 |
| core gain, schematic | 5.43 | 6.47 | 5.97 | 4.36 | 4.47 | `stages`, 9b4358d |

The corners are tt (1.2 V, 27 C), ss_hot and ss_cold (1.14 V, 85 and 0 C, wcs passives) and ff_cold and ff_hot (1.26 V, 0 and 85 C, bcs passives). The extracted rows come from one whole `signoff run signoff/serlux.toml` by `.ci/run` on commit f244926, with the TIA core drawn and extracted by Magic (capacitance only) and the other blocks as schematics with estimated wire loads. The CI run of 9b4358d gave the same figures to the last digit, and the CI run of 29ae4e7 (release 5, limiting amplifier in place) moved the bandwidth by 0.1% or less. The schematic rows are `signoff sim signoff/serlux.toml model --schematic` (the chain's own bandwidth from the bench's probed run) and `signoff sim signoff/serlux.toml stages --schematic` on the netlists of 9b4358d. The core gain includes the coupling divider.

## What it showed

The coupling gained about 0.5 GHz over release 3 on the schematic, and the buffer a little more. The row is still missed at every corner once the core is drawn, and on the final schematic at every corner but ss_cold. The first tail and the buffer's tail sit at the output common mode less a Vgs, so the second stage's drop is bounded at 1.14 V, and the core gain stays at 4.4 to 6.5 over the corners, well under the reference design's 10. The stage gain-bandwidth of 9 to 13 GHz in the failure notes was written for the DC-coupled stages of releases 2 and 3, with no corner named, and no such figure was recorded for the coupled stages.
