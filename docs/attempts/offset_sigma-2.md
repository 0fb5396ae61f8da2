# offset_sigma, attempt 2: a larger latch NMOS, dip and din parted

Row: as in attempt 1.

Cause: on the extracted comparator the latch NMOS M3 and M4 count far more than on the
schematic. Deleting parasitics from the extracted netlist (a scratch deck outside the project:
the comparator alone, clocked directly, inputs driven in 97 steps of 0.25 mV, 40 seeds) showed
it: the same draws gave 1.82 mV without the extracted capacitors and 2.45 mV with them, 2.25 mV
with only the dip-din capacitors taken out; the layout ran the dip and din tracks side by side
along the whole input row (13.0 fF between them, 15.4 fF with the row of attempt 1).

Change: the input pair as before (16 x 1 um by 0.4 um, the dummies 8 x 0.75 um), M3 and M4 at
8 x 1 um by 0.4 um (four times the area), and a vss rail between the dip and din tracks
(6.1 fF left between them, at the stripes' crossings).

Runs (2026-12-26, comparator, switches and arrays extracted): `signoff sim signoff/tabnix.toml`
of decision at tt with 10 samples, noise at tt, ff_hot and ss_hot, trip_shift at ff_hot; the
scratch deck above over 40 seeds.

Figures: offset sigma 2.94 mV over the 10 samples (from -4.60 to 4.76 mV), 2.14 mV over the 40
seeds of the scratch deck (about 2.4 to 3.0 mV there for the earlier latch, with and without the
rail); noise 0.218 mV at tt, vcm 0.65 V; top-plate parasitic unchanged (the input row is the
same). But the trip-shift deck failed at ff_hot: at 0.1 mV from the trip both outputs fell
together to 0.62 V before they parted, about the output inverters' threshold at 1.32 V, so the
clock gate took that for a decision and reset the comparator before the outputs were vdd/2 apart.

Analysis: the larger NMOS pulls the outputs' common mode down harder than M5 and M6 hold it up.
Not kept as it is; attempt 3 strengthens M5 and M6.
