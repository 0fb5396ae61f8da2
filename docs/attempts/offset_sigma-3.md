# offset_sigma, attempt 3: the latch PMOS doubled as well

Row: as in attempt 1.

Change: attempt 2 (input pair unchanged, M3 and M4 at 8 x 1 um by 0.4 um, a vss rail between
the dip and din tracks) with M5 and M6 at 8 x 1 um by 0.15 um, twice their width, so that they
hold the outputs' common mode up while the outputs part.

Runs (2026-12-26, comparator, switches and arrays extracted): `signoff sim signoff/tabnix.toml`
of decision at tt with 10 samples and trip_shift at every corner; `signoff run
signoff/comparator.toml`; the scratch deck of attempt 2 over 40 seeds; the noise deck's run at
tt, vcm 0.65 V, rerun with this comparator, with Magic's junctions and with the dummy finger's
junction set to its other side's drawn area, as in attempt 1.

Figures: offset sigma 1.84 mV over the 10 samples (limit 2.5); 2.54 mV over the 40 seeds of the
scratch deck, where attempt 2 gave 2.14 mV and the comparator before either about 2.4 to 2.7 mV,
so the comparator's true sigma is still about the plan's 2.5 mV and the ten samples fall low;
noise 0.210 mV (0.219 mV with the drawn junctions); trip shift 0.089 mV at tt, 0.084 at ss_cold,
0.070 at ss_hot and 0.033 at ff_hot (0.067, 0.084, 0.057 and 0.092 mV before); top-plate
parasitic unchanged; the comparator's configuration SIGNOFF PASS.

The CI run of this change on a clean clone (2026-12-26, commit 2ba0c4f, 31 min 33 s) ended
SIGNOFF FAIL: the model stopped at ss_hot sample 2, where the noise deck's integration gain came
out -0.30 (that sample's offset is larger than the deck's 1 mV input, so the pair integrated the
other way), which leaves the sndr, dnl and kick_dnl rows without a value there; the bare latch's
kickback post found a decision cut off at 0 ns; decision time 1.56 ns at ss_cold (1.24 before)
and analog power 23.01 uW (20.83 before); and the specification check took 1642 s against 1495 s,
which put the whole run past the 30-minute aim. Not kept: the comparator is as it was before
attempt 1.

Analysis: the input pair's own threshold mismatch, 2.2 mV at 6.4 um2 a side, is the floor, and
the latch's share is what the drawn comparator adds to it: for the comparator as it stands the
decision bench gives 2.91 mV over 40 samples (3.07 mV over the row's first 10; `make
comparator_runs` of 2026-12-26). A pair of twice the area would bring
the sigma to about 1.7 mV, but either its width raises the top-plate parasitic past the 6 % row
(about 9 fF a plate, 0.35 %) or its length costs the integration gain (attempt 1). The room for
it is in the array: its top plate has 72 fF to vss and 8 fF to the substrate in the extraction,
from the TopMetal1 strips and bars beside the vss shields and the dummy ring. A larger latch
needs the model's noise deck to take its gain from inputs either side of the sample's own trip
point, and a shorter check elsewhere.
