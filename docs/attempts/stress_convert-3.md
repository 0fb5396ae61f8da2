# stress_convert, attempt 3: precharge on a delayed clock

Row: stress_convert, at most 1.32 V.

Change: the precharge devices and M11 on a copy of clk delayed by two inverters inside the
comparator, so the tail pulls the latch nodes down before the precharge lets go.

Run: the kickback deck cut to 900 ns at ff_hot, vcm 0.55 V, every comparator node saved
(schematic, 2026-12-25).

Figure: the latch nodes fell to 9 to 18 mV over vdd, but every clock node that an inverter
drives overshoots by its input step times Cgd over its load (clkc 31 to 38 mV over vdd, the
delayed clock 27 mV with 40 fF on it); worst 1.359 V, for about 90 fJ more a decision. Not kept.

Analysis: at ff_hot the limit equals vdd, so a node held at vdd by a device cannot overshoot at
all; every inverter-driven clock edge couples some charge through Cgd. The row stays open with
its best figure.
