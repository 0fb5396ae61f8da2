# stress_convert, attempt 1: the clkc driver

Row: stress_convert, largest terminal difference of any switch or comparator device while
converting, at most 1.32 V. At ff_hot vdd is 1.32 V, so any overshoot of a rail-held node fails.

Change: the comparator's clkc driver a kit inv_1 in place of inv_4, for slower clkc edges.

Run: the kickback deck cut to 900 ns at ff_hot, vcm 0.55 V, every comparator node saved
(schematic, 2026-12-25).

Figure: 1.432 V (outp over vdd at the clkc rise), against 1.434 V before. Kept with attempt 2.
