# stress_bootstrap, attempt 2: Mb1's gate on zb

Row: stress_bootstrap, at most 1.32 V.

Change: Mb1's gate on zb instead of the gate node, with the sizes of attempt 1.

Run: bootstrap bench at ff_hot (schematic, 2026-12-25).

Figure: 1.344 V at ff_hot, now set by smpb going below vss when the island latch flips and pulls
it through Cz. Not kept.
