# Design failures

## CDAC weights bench

- The first operating point of the dac_weights deck failed (gmin and source stepping, then the
  transient fallback hit 'timestep too small'). Cause: with the switches open the top plates float,
  and with them closed the boot capacitors' charge is unknown, so no DC solution is well posed
  (it failed at ss_cold even with the switches closed). Fix: the run starts discharged (uic), as
  at power-up, and a warm-up cycle charges the boot capacitors before the first measured sample.
- With the drawn comparator the dac_weights run at ss_cold stopped at 3.14 us on a time step too
  small at node vdd#branch, so the parasitic row had no value there (CI run of 2026-12-25).
  Cause: not found; gmin 1e-11 and maxord 2 stopped at the same time point. Fix: rshunt of
  1 Tohm on every node, with which the same run ends (p 5.21 % at ss_cold, a copy of that run).

## Comparator noise bench

- The .noise analysis stopped with 'no data saved for Noise analysis'. Cause: a .save list limited
  the saved vectors, and the noise outputs were not on it. Fix: the noise deck saves everything.
- The second set of held levels was not applied after the first held operating point. Cause: the
  levels were vectors of the transient's plot, which the control script no longer saw once the
  operating point had made its own plot. Fix: the levels are kept as string variables.

## Bootstrapped switch

- The first plan (gate discharged to vss through a cascode, all NMOS bulks on vss) put up to 2.4 V
  across drain and bulk of the discharge device and from cp to the gate at the sampling edge. Cause:
  those devices join the boosted nodes to vss. Fix: the boosted nodes form an island (PMOS wells on
  cp, NMOS in an isolated p-well on cn) and the gate is discharged onto cn, then cn to vss.
- With one coupling capacitor kicking z at track start, cn fell to -0.22 V, the gate stayed low and
  the switch never closed. Cause: the kick pulled the whole floating island down with z. Fix: a
  latch in the island, kicked from smp and smpb through equal capacitors, so the island sees no net
  charge.
- cn went to -0.22 V at track start even with the latch. Cause: the gate took its first charge from
  Cb while Mb2 was already off and M11 not yet on. Fix: Cn, 0.39 pF from cn to vss.
- Delay inverters for Mb2 and the smpb node rang up to 0.1 V beyond the rails at ff_hot (1.43 V
  and 1.39 V across a device). Cause: fast edges from the kit buffer coupled through Cgd into small
  nodes. Fix: delay inverters removed, Mb2 driven from smpb, and Cs (31 fF) on smpb.

- At ff_hot (vdd 1.32 V, equal to the stress limit) the bootstrap bench found 1.354 V on Mb1
  from drain to gate. Cause: the 1 V, 0.1 ns input step in hold couples through M0's gate overlap
  and takes the gate node 24 to 34 mV below vss while Mgc and Mb2 hold it. Attempts, none kept:
  (1) Mgc 4u, Cs 65 fF, Cz and Czb 25 fF: 1.344 V, but the larger Mgc shares more of Cb's charge
  and Ron at ss_cold rose from 129 to 140 ohm; (2) Mb1's gate on zb instead of the gate: with the
  sizes of (1), 1.344 V, now set by smpb going below vss when the island latch flips and pulls it
  through Cz; (3) the same with the first sizes: at ff_hot the island latch no longer flipped and
  the switch never closed. The row stays open at 1.354 V (bootstrap bench, ff_hot).
- At ff_hot the kickback bench found 0.0604 mV of residue just before the next decision at
  vcm 0.55 V and 0.9 V overdrive (limit 0.05 mV). Cause: with no DAC move the plates hold the
  inputs, so the off dummy joining the other input (0.1 V) to the plate leaks with Vgs = -0.1 V
  at 85 C, about 0.8 nA, while M0 has no drain-source voltage. Attempts, none kept: (1) M0 and
  Mdum at L = 0.15 um, W = 16 um: droop over 360 ns rose from 0.357 to 0.544 mV, since the kit's
  lv NMOS leaks more at 0.15 um than at 0.13 um; (2) M0 and Mdum at W = 12 um: 0.0520 mV, still
  over, with Ron at ss_cold scaled to about 150 ohm, the plan's limit; (3) the comparator with
  Meq and the inv_1 clkc driver, which changed the figure by less than 0.0001 mV, so the
  comparator's share is not the cause. The row stays open at 0.0604 mV (kickback, ff_hot).

- Extracted from its first layout, the switch never closed: the island latch that lifts the gate
  did not flip. Cause: the layout put 11 to 12 fF of wiring and gates on z and zb, against 14 fF
  kick capacitors sized for the schematic, where the latch flipped only with under 3 fF more on
  each node. Fix: Cz and Czb 55 fF (the latch still flips with 21 fF more on each node at
  ff_hot), Cb 1.35 pF so that Vb holds after sharing with the larger kick capacitors and the
  wiring, Mb1 2 um so that Cb fills in the 36 ns from the supply ramp to the first track (at
  0.3/0.5 um the first track gave 770 ohm at ss_cold), and Mgc 4 um, which holds the gate within
  31 mV of vss when the input steps 1 V in hold (43 mV at 2 um). Extracted on-resistance now
  122.5 ohm at ss_cold without the isolated well's junctions and 127.8 ohm with the kit's isolbox
  added in the bench (bootstrap configuration and `signoff sim ... bootstrap_short --corner
  ss_cold`, 2026-12-25).
- The kit's isolbox, the isolated p-well's device, cannot stand in the schematic: signoff's LVS
  refuses it as neither a subcircuit nor a kit device, and its extraction stops on it. Fix: the
  schematic leaves the well out, the layout draws it, and the benches that judge the switch add
  the kit's isolbox at the drawn size; the item stays open as a tool row.

- Once both blocks were drawn, the top-plate parasitic read 7.28 % at ff_hot against the plan's
  6 % (dac_weights, sign-off run of 2026-12-25; 5.29 % on the schematics). Cause: the switch's
  vout drops ran beside its vin and vinx drops (28.2 fF of wiring on vout), and the comparator's
  input tracks and junctions added 15 fF a plate. Fixes: vout routed to the other channel (7.3 fF),
  the comparator's gate tracks on Metal3 with short centre joins (42.3 fF in reset, from 43.8).
  A third attempt, the input pair and dummies at L = 0.3 um, gave 6.11 % but raised the offset
  sigma from 2.23 to 3.06 mV over the same 10 samples (limit 2.5) and was undone. The row stays
  open; records in docs/attempts/parasitic-1.md to -3.md.

## Converter top and control

- The convert deck's operating point failed (gmin and source stepping, then the transient
  fallback). Cause: the floating top plates together with the comparator latch and the cell
  latches of the comparator logic. Fix: the deck powers up from zero with `uic` and ramped supplies,
  which is also the first conversion after power-up.
- The result strobe rose at the first clock after reset, before any conversion, and a reader took
  a zero code. Cause: dvalid decoded only the clock count, which reset one clock before its end.
  Fix: dvalid also needs moved[0], which only a finished conversion sets.
- Once the first conversion after power-up was judged, it gave code 511 for -7/8 of full scale
  at tt, against 43 for the same level later: the plates were never sampled. Cause: the deck held
  rst_n low from time zero, and d_cosim runs the logic by events, so the asynchronous reset never
  saw a falling edge and the count started at 0 instead of 12, which kept smp low through the first
  conversion. Fix: rst_n rises with the supply and then falls, as a power-on reset does; the first
  code is now 43 (convert, tt).
- With a conversion at 1.02 of full scale added to convert, the bit-8 low half on the P side
  went to -0.377 V at tt, 1.377 V across its driver's PMOS. It happened at the next track, not at
  the DAC reset (which left every bottom plate between -0.015 and 1.007 V): the switch opens onto
  a plate that holds 1.11 V while the input is back at 0.16 V, and the whole array's charge flows
  through the bottom-plate drivers. Attempts: (1) drivers of bits 8 to 6 at twice their settling
  size: the bit-5 low half became the worst, -0.246 V at tt; (2) bits 8 to 5 at twice the size,
  kept: -0.240 V at tt and -0.200 V at ff_hot, 1.24 V across the PMOS at worst, codes unchanged and
  0.06 uW more at tt (convert, tt and ff_hot).
- The PMOS of the bit-8 low-half driver saw 1.33 V from drain to gate at tt. Cause: its gate swung
  to vdd from a kit inverter on vdd while a DAC move kicked its drain to -0.13 V. Fix: the 34
  pre-drivers run from vref, so the gate swings to the PMOS source.
- `make run` on a clean clone with an empty HOME ran eight minutes with no output, converted
  three mismatch samples besides the nominal run and ended in a make error. Cause: it ran the
  convert bench through `signoff sim`, which runs every row of that bench (the mismatch row's
  samples too), captures the bench's output and exits 1 on a row that misses (stress_convert,
  1.331 V at tt, an open row). Fix: `make run` runs `python3 -m tabnix.run`, which extracts the
  drawn blocks, converts once at the nominal corner, reports each step and once a minute while
  ngspice runs, prints the codes with gain, offset and power, and names the open rows of its
  figures with their reasons (make run, tt, 516 s, 2026-12-26).
- The comparator's trip point moved with the bits moved: bit 8 shifted it by 0.508 mV at ff_hot
  and 0.080 mV at tt (trip_shift deck, arrays extracted, 2026-12-26). Cause: the halves held by
  the drivers' NMOS return the comparator's common-mode kick more slowly than those held by their
  PMOS, the more so at ff_hot, and vref's 10 ohm offsets a part of it; decoupling vref alone
  raised the ff_hot shift to 0.873 mV. Fix: drivers of bits 8 to 5 four times stronger and 30 pF
  on vref, 0.092 mV at ff_hot and 0.067 mV at tt; the row of 0.05 mV stays open (attempts in
  `docs/attempts/trip_shift-1.md` to `-3.md`).
- Larger pre-drivers for bits 8, 7 and 6 (8x, 4x and 2x cells) made the DAC reset kick bit 4's
  bottom plate below ground, 1.382 V from drain to gate of its least-size PMOS (convert, tt).
  Cause: the faster edges of the larger drivers. Fix: the pre-drivers kept, bit 4's driver at
  wn 0.3 um, wp 0.6 um and bit 3's PMOS at 0.3 um: 1.330 V at tt, on the comparator's outp as
  before.
- The trip-shift deck's first runs inverted the reset pattern's bracket and, in one mismatch
  sample with a 1.49 mV offset, never bracketed. Causes: cen started high, so three decisions
  fell on unsampled plates; and the bisection's vernier lost its base value at each track,
  since the switches drive the plates while they track. Fixes: cen starts low, and the vernier
  steps in 5 ns after the switches open.
- The trip-shift deck stopped at ss_cold on a time step too small in a diode of a switch's
  isolated well. Fix: rshunt of 1 Tohm, then gmin 1e-10 once the drivers grew (60 pA across a
  plate's junction at 0.6 V, alike on both plates).
- CI took 35 min 36 s once the arrays were drawn (commit 79484b1). Cause: the trip-shift deck
  added about 180 s to each model run, and the array's planted fault reran the model at both
  slow corners over three samples, four at a time, after the specification's rows. Fix: the
  fault is aimed at a project row on the model's DNL at tt (one run), the model starts the
  trip-shift deck beside its other decks, and the decision sweep is a make target: 28 min 59 s
  (commit f4a838a).

## Comparator and its logic

- The decision bench found a trip shift of 0.8 mV between the two held bits in one mismatch sample,
  and decisions near the trip point that did not follow the input monotonically. Cause: ngspice's
  default reltol (1e-3) lets the integrated dip/din difference carry errors worth about 0.5 mV at
  the input. Fix: reltol=1e-5 in the decision and kickback decks; the trip shift is now within the
  bisection's 7 uV step, and reltol=1e-6 moves the trip point by less than 10 uV.
- The kickback deck's operating point failed with the sampling switches open. Cause: floating top
  plates and uncharged boot capacitors have no well-posed DC solution. Fix: the deck starts from
  uic, and a first slot of seven clocks, without decisions, charges the boot capacitors.
- At ff_hot the convert and kickback benches found outp at 1.434 V, 0.114 V above vdd, which
  equals the 1.32 V stress limit there. Cause: in reset, outn, dip, din and cs rise together in
  about 0.15 ns and couple through M3's channel and the cross-coupled pair into outp, which only
  M7 holds; at the clkc rise the precharge devices' Cgd push all four latch nodes 0.06 V over
  vdd. Attempts on the kickback bench at ff_hot, vcm 0.55 V: (1) clkc driver inv_1 instead of
  inv_4: 1.432 V; (2) Meq, a PMOS joining outp and outn in reset: 1.424 V; (3) both: 1.400 V,
  kept, with decision time 0.765 ns at ss_cold and noise 0.230 mV at tt; (4) a second equalizer
  between dip and din as well: 1.410 V, not kept. (5) Precharge devices and M11 on a copy of
  clk delayed by two inverters inside the comparator, so the tail pulls the nodes down before the
  precharge lets go: the latch nodes fell to 9 to 18 mV over vdd, but every clock node that an
  inverter drives overshoots by its input step times Cgd over its load: clkc from the kit's
  inv_1 31 to 38 mV over vdd (1.351 V on Mtail's gate already in the kept design), the delayed
  clock 27 mV with 40 fF on it and 274 mV with long-channel delay inverters. Best worst node
  1.359 V, for about 90 fJ more a decision, against a comparator energy budget already exceeded;
  not kept. Any overshoot of a rail-held node fails at ff_hot, so the row stays open with its
  best figure. (Runs of the kickback deck cut to 900 ns at ff_hot, vcm 0.55 V, all nodes of the
  comparator saved.)
- A comparator layout with unequal Metal1 on dip and din gave an offset of about 8 mV once
  extracted (recorded in the layout script's header), where the schematic gives none. Cause: Magic gives a shorted dummy (MN1 and MN2, source and drain on one net) the
  Metal1 area of its net as junction area, so unequal Metal1 on dip and din became unequal
  junctions. Fix: dip and din carry the same Metal1 in layout/comparator.tcl; the extracted offset
  is now -0.034 mV at tt, vcm 0.6 V (CI run of 2026-12-25). The remaining offset comes from small
  cs and vdd couplings that differ between dip and din, not yet traced (M11 at one end of row 3 is
  suspected).
- Once the comparator was extracted, stress_convert also failed at tt: 1.330 V on M4's drain
  (outp) to bulk, at 4663 ns in convert, during the over-range conversion, against 1.293 V on the
  schematic. Cause: the extracted couplings of the drawn latch, the only change between the two
  figures, raise outp's overshoot over vdd at the clkc rise.
  Not mended: it is the same overshoot as at ff_hot, whose attempts are in docs/attempts/.
- The first model converter gave an SNDR of 48.9 dB with ideal parameters, against 61.0 dB for a
  10-bit quantiser at -1 dBFS. Cause: its first code came from a conversion that sampled before
  the sine was applied, one code about 100 LSB off in 8192. Fix: model/model_top.sv drops the
  first conversion after reset as a warm-up; the same run then gave 60.97 dB (run by hand,
  build/model, 2026-12-26).
- The model converter held rst_n low from time zero and released it before the first clock
  edge, so sar_ctrl never saw a reset edge: in Verilator its count started at 0, and a
  four-state simulator would have kept it unknown (found by the logic bench's author reading the
  file). Fix: rst_n starts high, falls at 1 ns and rises after the first clock rise.
- In the flow's gate-level runs Icarus applied none of the SDF delays at first: every output
  changed with its clock edge, so the check for pulses on sp and sn while clkc is high would
  have seen nothing. Cause: OpenSTA writes each delay without a typical value and Icarus takes
  the typical one by default; it warned only about the header. Fix: flow/run.sh runs vvp with
  -Tmax and compiles with -ginterconnect; sp and sn then move 0.66 ns (typical) and 0.9 ns
  (slow) after the clock fall.
- Gating the result flops' clocks with the kit's clock gate first gave 64.6 uW of post-route
  logic power, not the 50 uW expected from 76.8 uW. Cause: the clock tree builder balanced each
  gated clock against clk, adding 12 delay buffers on clk and 3 on each two-flop gated net (27
  in all, about 12 uW). Fix: flow/config.mk builds the tree on clk alone without dummy loads
  (every path between gated and ungated flops spans half a clock), 52.6 uW. The flattened
  names of the gates held dots, which Icarus's SDF reader took for hierarchy ("Submodule not
  found"): SYNTH_HIER_SEPARATOR is '_'. With the smaller tree the reset removal check at dvalid
  had 0.081 ns of hold slack: HOLD_SLACK_MARGIN 0.15 brought it to 0.139 ns.
- The model and the transistors disagreed by 2 LSB at ff_hot (model_agreement, first CI run of
  2026-12-26, commit 72449a1): the transistors gave 38 and 985 for -7/8 and +7/8 of full
  scale, the model 36 and 987. Cause, read from the convert run's plates: at each clkc rise the comparator kicks both
  top plates by 20 to 28 mV in common mode (its common source, precharged to vdd, falls through
  the input pair's Cgs). The bottom plates that hold the arrays take part of that kick and give
  it back through their drivers, NMOS on the halves that have fallen and PMOS on those that have
  risen, which differ in time constant; so the kick turns into a differential excursion of up to
  2.9 mV at ff_hot (1.2 to 1.4 mV at tt and ss) while the comparator integrates, and three
  decisions at about 2 mV went the wrong way. The model holds the plates still through a
  decision. Attempts: (1) the model with its array deck only: 2 LSB; (2) the model with the
  comparator's offset, trip shift and kickback residue from its own decks at ff_hot as well:
  the same codes, 2 LSB; (3) bits 8 to 5 drivers doubled again (time constants halved, about
  0.17 ns): excursion 1.6 mV at ff_hot, no wrong decision down to 0.2 mV, codes 37 and 986,
  model_diff_lsb 1 (convert, ff_hot, run of 2026-12-26 outside CI). Kept.
- CI took 33 min 33 s (commit 72449a1, with a helper's flow runs on the same machine) and then
  30 min 45 s (commit f83954d), over the 30 minutes it must hold. Cause: the model's six runs, its
  fault's six reruns and an array deck in each convert run came on top of a check that already
  took 29 min 43 s, and the decision sweep, a single 260 s run, started last. Fix: the convert, kickback,
  decision-search and dac_weights decks take their largest time step where the waves are quiet
  (the same codes and figures within a few uV or ps), the decision search 10 steps, the three
  configurations run at once, the project rows start the longest runs first, and the array
  fault builds only what its row needs: 25 min 50 s (commit 743db6a). One run of nearly the
  same tree took 29 min 48 s (commit a686fd7): the margin depends on the machine's speed.
- One finger of MN1 and of MN2 was extracted with as = 21.5 um2 and ps = 182 um, the others with
  0 (CI run of 2026-12-26). Cause: Magic records a device whose source and drain are one net with a
  single terminal that carries one side's area, and ext2spice gives the missing side the net's
  whole Metal1 area and perimeter once a net (21.54 um2 on din, read from the .ext file). The earlier
  note on unequal Metal1 was right about the cause. Fix: none in the layout, since every finger
  shorted by design lacks its second terminal; a tool row in `signoff/pending` with the stand-in
  `make comparator_runs`. With the false junctions replaced by the drawn ones, the 13.0 fF that
  extraction puts between dip and din halves the integration gain (1.96 to 1.02) and the noise
  estimate reads 0.346 mV at tt, vcm 0.55 V (0.272 mV with that capacitor removed); under the
  0.5 mV row, not mended.
- MN1 and MN2 at half the input pair's width matched the 1 mV kick but over-cancelled at 10 mV:
  worst peak 0.383 mV at tt and 0.551 mV at ff_hot (comparator_peak deck, schematic comparator,
  vcm 0.6 V, 2026-12-26). Cause: at 10 mV the drains part early and the dummies' overlap outweighs
  the input pair's. Fix: 8 fingers of 0.75 um, worst 0.276 mV at tt and 0.316 mV at ff_hot; below
  0.8 of the old width the 10 mV peak stays near 0.27 mV at tt (sizing table in
  `docs/comparator_runs.md`).
- The project row offset_sigma, met at 2.23 mV in the earlier CI run, read 3.07 mV over the same
  10 samples once the arrays were drawn (CI run of 2026-12-26, commit 79484b1). Cause: the
  comparator's offset sigma is about 2.7 mV, above the plan's 2.5 mV, and ten samples estimate it
  to about a quarter of itself; the drawn arrays' extra devices redrew every sample. The model's
  trip deck gave 2.69 mV over 30 seeds on the extracted comparator and 2.64 mV over 20 on the
  comparator with its earlier, wider dummies, so the narrower dummies did not cause it. Fix: not
  made; on the schematic comparator, the latch NMOS M3 and M4 at 8 x 1 um by 0.3 um took 20 seeds
  from 2.48 to 2.20 mV, and the PMOS M5 and M6 doubled as well to 2.16 mV; the input pair holds
  the rest, and a larger pair would raise the top-plate parasitic. The row stood in
  `signoff/pending` (runs of 2026-12-26 outside CI).
- The extracted comparator's offset stayed above the schematic's. Cause: the latch NMOS count for
  far more there: with the extracted capacitors deleted, the same mismatch draws gave 1.82 mV
  instead of 2.45 mV (40 seeds of a scratch deck outside the project), and the dip and din tracks
  run side by side along the input row, 13.0 fF between them. Tries (offset_sigma attempts 1 to
  3): a longer input pair met the offset (2.01 mV) but lost the integration gain, noise 0.43 mV,
  2.9 mV with the drawn junctions; M3 and M4 at 8 x 1 um by 0.4 um with a vss rail between dip and
  din let both outputs fall to the inverters' threshold at ff_hot before parting, so the clock
  gate reset the comparator early (trip_shift deck); with M5 and M6 doubled as well the row read
  1.84 mV, but the model stopped at ss_hot sample 2 (the noise deck's gain came out negative where
  the sample's offset exceeds the deck's 1 mV input) and CI took 31.5 minutes. Fix: not made; the
  comparator is as before, and the row stands in `signoff/pending` with its three attempts.
- The offset study of `make comparator_runs` first gave 3.405 mV for the row's ten samples, which
  the row reads as 3.069 mV. Cause: it took the run folders in the order of their names, so
  samples 1 and 10 to 18 stood first. Fix: the folders sorted by their sample number, with a test.
- The first `make comparator_runs` stopped at the same-side wiring. Cause: signoff exits 1 on a
  missed row, which that wiring is meant to give. Fix: the script takes a run as failed only when
  it leaves no run folder or prints no figure.

## CDAC array layout

- The outer columns took 0.15 fF a unit more coupling to the top plate (bl8 4.9 fF, about 1 LSB).
  Cause: the TopMetal1 bar that joins the rows ran 0.1 um from the outer plates. Fix: a vss Metal5
  strip beside the outer columns, and the bars 8.1 um from the outer plates, beyond Magic's 8 um
  side halo.
- Bit 8 against the lower bits read 0.043 LSB off. Cause: Magic coupled each Metal4 bottom-plate
  lane to the top strips through the gaps between plates (about 3 aF a strip edge), so the single
  units took 0.03 fF more. Fix: Metal3 lanes under a vss Metal4 sheet with a hole only at each
  unit's own via (0.028 LSB), then a vss Metal4 sheet beyond the side strip as well, since each
  outer lane took 72 aF from bare TopMetal1 within its halo (0.0015 LSB; cdac_ratio, tt).
- DRC M4.a failed on nine slivers. Cause: a via hole that left 0.08 um of the Metal4 sheet. Fix:
  such a hole runs out to the sheet's edge.
- The ratio bench read 510 LSB. Cause: ngspice does not substitute a loop variable in
  `alter @v$net[acmag]`. Fix: one `alter` line a source.
