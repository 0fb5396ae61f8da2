# stress_bootstrap, attempt 3: Mb1's gate on zb with the first sizes

Row: stress_bootstrap, at most 1.32 V.

Change: as attempt 2, with the first sizes (Mgc 2 um, Cz and Czb 14 fF).

Run: bootstrap bench at ff_hot (schematic, 2026-12-25).

Figure: at ff_hot the island latch no longer flipped and the switch never closed. Not kept.

Analysis: the input step in hold takes the gate node below vss through M0's overlap, and at
ff_hot the limit equals vdd, so any dip across Mb1 fails. The figure of the drawn switch stands
in the pending list with its run.
