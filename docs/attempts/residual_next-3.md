# residual_next, attempt 3: the comparator's share

Row: residual_next, at most 0.05 mV.

Change: the comparator with Meq and the inv_1 clkc driver.

Run: kickback bench at ff_hot, vcm 0.55 V (schematic, 2026-12-25).

Figure: moved by under 0.0001 mV, so the off dummy's leakage, not the comparator, sets the row.

Analysis: the residue is the plate droop through Mdum at 85 C over one clock; a smaller Mdum
unbalances M0's feedthrough, a longer one leaks more, and a narrower switch misses Ron. The
figure of the drawn design stands in the pending list with its run.
