# Bandwidth, attempt 10: the same search with every margin held

Attempt 9 showed that the coupled core's best sizes put the first tail and the buffer's tail at 0 mV at ss_hot. This attempt repeated that search under the plan's headroom rule, so that its best point could be built.

## What was changed

The search moved the same 13 sizes (both stages, the tails, the bleeders, RF, the buffer and a level shift into the TIA inputs), with every margin held at 50 mV above saturation. It settled on a wider first pair and a PMOS level shift of about 30 mV into the inputs.

## Figures

The best point reached only 4.1 to 4.2 GHz, with 1.97 uA of input noise, against 4.86 to 5.40 GHz for attempt 9. The search's figures at the single corners were not kept.

Every figure here is from the schematic, before any wiring, and this point was never drawn.

## Run

Every candidate was scored at tt (1.2 V, 27 C), ss_hot and ss_cold (1.14 V, 85 and 0 C, wcs passives) and ff_cold and ff_hot (1.26 V, 0 and 85 C, bcs passives) with the `ac`, `noise` and `stages` benches, through `signoff sim` on scratch copies of the netlists. The copies were not kept, and no commit holds the search's best point.

## What it showed

The level shift's noise and the wider pair's capacitance cost more than the headroom they bought, and the kept design has no level shift. Attempt 11 found the headroom in the tails' saturation voltage instead, by lowering the bias density.
