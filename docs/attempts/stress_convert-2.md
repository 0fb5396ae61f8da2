# stress_convert, attempt 2: an equalizer joining outp and outn in reset

Row: stress_convert, at most 1.32 V.

Change: Meq, a PMOS joining outp and outn while clk is low, with the inv_1 clkc driver of
attempt 1, so the rising side's charge is shared.

Run: the kickback deck cut to 900 ns at ff_hot, vcm 0.55 V (schematic, 2026-12-25); then convert
and kickback in the sign-off run.

Figure: 1.400 V at ff_hot on the schematic, kept. The figure of the drawn design stands in the
pending list with its run.
