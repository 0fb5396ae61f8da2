# parasitic, attempt 3: a shorter input pair

Row: parasitic, at most 6 %.

Change: the input pair M1 and M2 and the dummies MN1 and MN2 at L = 0.3 um instead of 0.4 um,
in the schematics and the layout, since most of the comparator's input capacitance in reset is
gate area.

Runs (2026-12-25): `signoff sim` of the dac_weights bench at ff_hot with only the comparator
drawn; with both blocks drawn; the decision bench over the 10 fixed-seed mismatch samples of
offset_sigma at tt, comparator extracted.

Figure: p 5.745 % with only the comparator drawn and 6.114 % with both; but the comparator's
offset sigma rose from 2.23 mV to 3.06 mV, over the 2.5 mV of offset_sigma. Not kept.

Analysis: what is left over 6 % at ff_hot, about 0.3 % or 8 fF a plate, is the input pair's and
the dummies' gate area, which the offset row needs (sigma goes as one over the root of the
area), and the switch's junctions, which its on-resistance needs. The row stays open with its
best figure.
