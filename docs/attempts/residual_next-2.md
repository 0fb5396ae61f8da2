# residual_next, attempt 2: narrower switch devices

Row: residual_next, at most 0.05 mV.

Change: M0 and Mdum at W = 12 um.

Run: kickback bench at ff_hot, vcm 0.55 V (schematic, 2026-12-25).

Figure: 0.0520 mV, still over, with Ron at ss_cold scaled to about 150 ohm, the plan's limit.
Not kept.
