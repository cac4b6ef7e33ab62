# Bandwidth, attempt 9: sizes searched with the tail margins let go

Release 4 AC-coupled the TIA's second stage and biased it from a replica, so the second tail no longer depends on the first stage's drop. The coupled core as first sized (attempt 8) reached 4.45 to 5.10 GHz on the schematic. This attempt asked how far the sizes alone could take the bandwidth row once the tails' headroom was no constraint at all.

## What was changed

A search moved 13 sizes at once: both stages, the tails, the bleeders, RF, the buffer and a level shift into the TIA inputs. It held the input noise at 1.75 uA and the peaking at 1.4 dB, and it put no floor under any tail's margin.

## Figures

The best point reached 4.86 to 5.40 GHz over the five corners, with 1.54 to 1.77 uA of input noise. At ss_hot the output common mode fell to 0.84 V, and the first tail and the buffer's tail both sat at 0 mV above saturation, so the point could not be kept.

The search's figures at the single corners were not kept, so the history does not say which corner read 4.86 GHz and which read 5.40 GHz.

Every figure here is from the schematic, before any wiring, and this point was never drawn. For scale, the coupled core drawn later for attempt 11 lost 5 to 11% of the core's own bandwidth in the `tia_ac` bench (TIA core drawn, Magic extraction, capacitance only, CI run of 9b4358d).

## Run

Every candidate was scored at tt (1.2 V, 27 C), ss_hot and ss_cold (1.14 V, 85 and 0 C, wcs passives) and ff_cold and ff_hot (1.26 V, 0 and 85 C, bcs passives) with the `ac`, `noise` and `stages` benches, through `signoff sim` on scratch copies of the netlists. The copies were not kept, and no commit holds the search's best point.

## What it showed

Even with the headroom given away entirely, the chain misses 5 GHz at its slowest corner, and the design notes (TIA, What the headroom still costs) take from this that the freed headroom is worth about 0.5 GHz at most. The first tail and the buffer's tail sit at the output common mode less a Vgs. Wider second pairs and larger second loads raise the core gain, but the output common mode falls with the second stage's drop and takes both tails with it. Attempt 10 ran the same search with the margins held.
