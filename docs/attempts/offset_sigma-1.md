# offset_sigma, attempt 1: a longer input pair

Row: offset_sigma, the comparator's offset sigma over the 10 fixed-seed mismatch samples of the
decision bench at tt, at most 2.5 mV (the plan's budget). Before: 3.07 mV (CI run of 2026-12-26,
commit 066d990).

Cause, as first read: the input pair's threshold mismatch, 3.9 mV um over the root of its area
(16 x 1 um by 0.4 um, 6.4 um2: 2.2 mV for the pair), and the latch NMOS M3 and M4 at 4 x 1 um by
0.2 um behind it.

Change: M1 and M2 at 16 x 0.75 um by 0.75 um (9 um2), MN1 and MN2 at 8 x 0.56 um by 0.75 um
(3/8 of the pair as before; a sweep of their width on the schematic at 0.6 to 1.1 of it,
`python3 -m tabnix.cmp_runs sweep --scales 0.6,0.75,0.9,1,1.1` of 2026-12-26, put the worst
kickback peak lowest there, 0.328 mV at tt and 0.434 mV at ff_hot), M3 and M4 at 8 x 1 um
by 0.4 um, and in the layout a vss rail between the dip and din tracks, which ran side by side
along the input row and coupled 15.4 fF. Narrower and longer rather than wider: on the schematic
(ngspice AC at 1 MHz with the clock low, a scratch deck outside the project) the comparator's
input capacitance in reset grows about 1.3 fF per um2 of gate area and 1.0 fF
per um of gate width at ff_hot, so 12 um by 0.75 um gives the area for 1 fF less than 16 um by
0.4 um.

Runs (2026-12-26, comparator, switches and arrays extracted): `signoff sim signoff/tabnix.toml`
of decision at tt with 10 samples, dac_weights at ff_hot, noise and kickback at tt, trip_shift at
ff_hot; the noise deck's run rerun on a copy in which the one dummy finger a side that Magic
gives the net's Metal1 as its junction takes its other side's drawn area and perimeter instead
(near what `make comparator_runs` does for the tool row comparator-dummy-junctions).

Figures: offset sigma 2.006 mV over the 10 samples; top-plate parasitic 5.912 % at ff_hot (limit
6); kickback peak 0.408 mV at tt; trip shift 0.041 mV at ff_hot; but noise 0.370, 0.400 and
0.431 mV at tt, vcm 0.55, 0.6 and 0.65 V (0.221 mV before, limit 0.5), the integration gain a0
of the noise deck 0.67 (about 2 before, 3.2 on the schematic); and with the dummies' junctions
drawn instead of Magic's 27 um2 on dip and din, 2.88 mV with a0 0.09.

Analysis: the longer pair runs at a larger overdrive for the same tail current, so it integrates
less differential signal before the latch takes over, and the latch's noise and mismatch count
the more. On the extracted netlist only the capacitance that Magic's junction error puts on dip
and din held the integration up. Not kept.
