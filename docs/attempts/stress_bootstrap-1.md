# stress_bootstrap, attempt 1: a stronger gate clamp

Row: stress_bootstrap, largest terminal difference of any bootstrap device from power-up, at
most 1.32 V; 1.354 V at ff_hot on Mb1, drain to gate, from the 1 V input step in hold, which
couples through M0's gate overlap and takes the gate node 24 to 34 mV below vss.

Change: Mgc 4 um, Cs 65 fF, Cz and Czb 25 fF.

Run: bootstrap bench at ff_hot and ss_cold (schematic, 2026-12-25).

Figure: 1.344 V at ff_hot; Ron at ss_cold rose from 129 to 140 ohm. Mgc 4 um kept later.
