# parasitic, attempt 2: the comparator's input tracks

Row: parasitic, at most 6 %.

Cause: in reset the comparator loads each plate with 28.9 fF on its schematic and 43.8 fF
extracted (tt, ngspice AC at 1 MHz, inputs at 0.6 V): inp-vss 7.1 fF, inp-inn 2.8 fF (which
counts twice between the plates), cs-inp 1.4 fF and the gate tracks that join the
common-centroid units.

Change (layout/comparator.tcl): each input unit's gate taken from one poly contact under a small
Metal1 pad, up a Metal2 stub to gate tracks on Metal3, the low metal with the least capacitance
per um in the extraction; two split levels 2.8 um apart, the near one carrying inp west and inn
east and the far one the reverse; each net's halves joined on a short track of its own at the
centre, in place of two full-length tracks and four Metal3 verticals. inp and inn stay mirrored
(inp-vss and inn-vss within 45 aF).

Run: `signoff sim` of the dac_weights bench at ff_hot with only the comparator drawn
(2026-12-25).

Figure: extracted input capacitance 43.8 to 42.3 fF at tt (inp-vss 7.06 to 6.71 fF, inp-inn 2.83
to 1.90 fF); p 6.038 % before and 5.929 % after, with the switches on their schematics. Kept.
With both blocks drawn the figure stands in the pending list with its run.
