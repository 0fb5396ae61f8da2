# residual_next, attempt 1: longer switch devices

Row: residual_next, kickback residue on the plates just before the next decision, at most
0.05 mV; 0.0604 mV at ff_hot, vcm 0.55 V, 0.9 V overdrive. Cause: with no DAC move the plates
hold the inputs, so the off dummy Mdum, joining the other input to the plate, leaks about 0.8 nA
at 85 C.

Change: M0 and Mdum at L = 0.15 um, W = 16 um.

Run: bootstrap bench at ff_hot (schematic, 2026-12-25).

Figure: droop over 360 ns rose from 0.357 to 0.544 mV: the kit's lv NMOS leaks more at 0.15 um
than at 0.13 um. Not kept.
