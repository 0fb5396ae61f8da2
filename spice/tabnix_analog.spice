* Tabnix analog top

* Both sampling switches, both CDACs with their 34 drivers, the comparator with
* its clock gate and latch, and the kit buffers that take the control logic's
* outputs. Logic-level inputs swing 0..vdd; the drivers swing 0..vref.

.subckt tabnix_analog vinp vinn clk smp cen
+ sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ cmp vref vdd vss

* sampling switches, each with the other input on its off dummy
Xsmp1 smpa smp vdd vss sg13g2_buf_2
Xsmp2 smpb smpa vdd vss sg13g2_buf_8
Xbootp vinp topp vinn smpb vdd vss bootstrap
Xbootn vinn topn vinp smpb vdd vss bootstrap
* their isolated wells' junctions, which extraction leaves out (vss is the substrate)
Xwellp xbootp.cn xbootp.cp vss isolbox l=14.15u w=8.2u
Xwelln xbootn.cn xbootn.cp vss isolbox l=14.15u w=8.2u

* arrays
Xdacp topp bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1
+ blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 b0p vss cdac
Xdacn topn bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1
+ bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 b0n vss cdac

* comparator, its output inverters, latch and self-timed clock
Xclk clkb clk vdd vss sg13g2_buf_2
Xcmp topp topn clkc outp outn vdd vss comparator
Xlogic outp outn clkb cen clkc cmp valid vdd vss cmp_logic

* Pre-drivers run from vref, so a driver's gate swings exactly to its PMOS
* source and a plate kick below ground leaves under 1.32 V across the PMOS.
* From vdd, bit 8's PMOS saw 1.33 V (gate at vdd, drain kicked to -0.13 V).

* driver inputs: P higher (sp) drops P's high half and lifts N's low half
* A 1x cell gives 10-90 % edges under 50 ps at ss_cold into a gate under 10 fF (bit 7
* at a quarter of today's size); bit 8's gate, twice that, took the 2x cells. The
* cells stayed when bits 8 to 5 grew four times: with 8x, 4x and 2x cells for bits 8,
* 7 and 6 the faster DAC reset kicked bit 4's bottom plate, 1.382 V from drain to
* gate of its least-size PMOS (xbhn4, convert, tt, 2026-12-26). The larger
* gates switch more slowly (edges not measured); the 17.9 ns settling is checked by convert.
Xghp8 ghp8 sp8 vref vss sg13g2_buf_2
Xghp7 ghp7 sp7 vref vss sg13g2_buf_1
Xghp6 ghp6 sp6 vref vss sg13g2_buf_1
Xghp5 ghp5 sp5 vref vss sg13g2_buf_1
Xghp4 ghp4 sp4 vref vss sg13g2_buf_1
Xghp3 ghp3 sp3 vref vss sg13g2_buf_1
Xghp2 ghp2 sp2 vref vss sg13g2_buf_1
Xghp1 ghp1 sp1 vref vss sg13g2_buf_1
Xgb0p gb0p sp0 vref vss sg13g2_buf_1
Xgln8 gln8 sp8 vref vss sg13g2_inv_2
Xgln7 gln7 sp7 vref vss sg13g2_inv_1
Xgln6 gln6 sp6 vref vss sg13g2_inv_1
Xgln5 gln5 sp5 vref vss sg13g2_inv_1
Xgln4 gln4 sp4 vref vss sg13g2_inv_1
Xgln3 gln3 sp3 vref vss sg13g2_inv_1
Xgln2 gln2 sp2 vref vss sg13g2_inv_1
Xgln1 gln1 sp1 vref vss sg13g2_inv_1

* driver inputs: N higher (sn) drops N's high half and lifts P's low half
Xghn8 ghn8 sn8 vref vss sg13g2_buf_2
Xghn7 ghn7 sn7 vref vss sg13g2_buf_1
Xghn6 ghn6 sn6 vref vss sg13g2_buf_1
Xghn5 ghn5 sn5 vref vss sg13g2_buf_1
Xghn4 ghn4 sn4 vref vss sg13g2_buf_1
Xghn3 ghn3 sn3 vref vss sg13g2_buf_1
Xghn2 ghn2 sn2 vref vss sg13g2_buf_1
Xghn1 ghn1 sn1 vref vss sg13g2_buf_1
Xgb0n gb0n sn0 vref vss sg13g2_buf_1
Xglp8 glp8 sn8 vref vss sg13g2_inv_2
Xglp7 glp7 sn7 vref vss sg13g2_inv_1
Xglp6 glp6 sn6 vref vss sg13g2_inv_1
Xglp5 glp5 sn5 vref vss sg13g2_inv_1
Xglp4 glp4 sn4 vref vss sg13g2_inv_1
Xglp3 glp3 sn3 vref vss sg13g2_inv_1
Xglp2 glp2 sn2 vref vss sg13g2_inv_1
Xglp1 glp1 sn1 vref vss sg13g2_inv_1

* bottom-plate drivers
* Load a half: 5.15 fF a unit plus its bottom-plate wiring as Magic extracts it from
* the drawn array (layout/cdac.tcl), taken whole (the series top plate would lower it). Sized for R_on*C <= 1 ns at ss_cold with 30 %
* margin: NMOS 0.86 kOhm um at 1.08 V gate drive, PMOS 2.8 kOhm um at 1.0 V
* from vref, both at 10 mV across. Bits 8 to 5 are sixteen times that size. Twice:
* a track that opens onto a plate 0.95 V away (after an over-range input) drives
* the array's charge through the bottom plates, and at the settling size the
* bit-8 low half went to -0.38 V at tt, 1.38 V across its PMOS (convert, tt).
* Twice again: at each clkc rise the comparator kicks both top plates by 20 to
* 28 mV in common mode, and the bottom plates, held by NMOS on one side and PMOS
* on the other, let a part of it through as a differential excursion that the
* decision sees; at twice the size it reached 2.9 mV at ff_hot and turned three
* decisions of 2 mV (convert, ff_hot, first CI run of 2026-12-26, commit 72449a1), at
* four times 1.6 mV and none (convert, ff_hot, run of 2026-12-26 outside CI).
* Four times again (sixteen times the settling size), with vref decoupled below: the
* same excursion moves the comparator's trip by a shift that follows the bits moved
* (trip_shift bench). At four times the settling size, moving bit 8 shifted the trip by
* 0.080 mV at tt and 0.508 mV at ff_hot: NMOS-held halves return the kick more slowly
* than PMOS-held ones, the more so at ff_hot, and vref's 10 ohm offsets a part of it.
* Bit 8's shift: with 30 pF on vref and the drivers at four times, 0.873 mV at ff_hot;
* at eight times without it, -0.147 mV at tt and +0.064 mV at ff_hot; at sixteen times
* with it, -0.067 and +0.084 mV (trip_shift deck, extracted array, 2026-12-26).
* Below: load (extracted array), R_on and tau of NMOS/PMOS.
* P side
* bit 8: 1.08 pF, R_on 55/60 ohm, tau 0.06/0.065 ns
Xbhp8 ghp8 bhp8 vref vss bp_driver wn=16u wp=48u ng=32
Xblp8 glp8 blp8 vref vss bp_driver wn=16u wp=48u ng=32
* bit 7: 559 fF, R_on 0.11k/0.12k, tau 0.06/0.067 ns
Xbhp7 ghp7 bhp7 vref vss bp_driver wn=8u wp=24u ng=16
Xblp7 glp7 blp7 vref vss bp_driver wn=8u wp=24u ng=16
* bit 6: 282 fF, R_on 0.2k/0.22k, tau 0.056/0.062 ns
Xbhp6 ghp6 bhp6 vref vss bp_driver wn=4.8u wp=12.8u ng=16
Xblp6 glp6 blp6 vref vss bp_driver wn=4.8u wp=12.8u ng=16
* bit 5: 153 fF, R_on 0.22k/0.43k, tau 0.034/0.066 ns
Xbhp5 ghp5 bhp5 vref vss bp_driver wn=2.4u wp=6.4u ng=8
Xblp5 glp5 blp5 vref vss bp_driver wn=2.4u wp=6.4u ng=8
* bit 4: 94 fF, tau 0.18/0.25 ns. At least size (0.34/0.98 ns) its PMOS let the DAC
* reset, faster with bits 8 to 5 at sixteen times, kick its plate to 1.349 V from drain
* to gate (xbhn4, convert, tt, 2026-12-26).
Xbhp4 ghp4 bhp4 vref vss bp_driver wn=0.3u wp=0.6u ng=1
Xblp4 glp4 blp4 vref vss bp_driver wn=0.3u wp=0.6u ng=1
* bit 3: 60 fF, tau 0.31 ns (PMOS; 0.62 ns at least size), for the same reason
Xbhp3 ghp3 bhp3 vref vss bp_driver wn=0.15u wp=0.3u ng=1
Xblp3 glp3 blp3 vref vss bp_driver wn=0.15u wp=0.3u ng=1
* bit 2: 40 fF, least size, tau 0.42 ns
Xbhp2 ghp2 bhp2 vref vss bp_driver wn=0.15u wp=0.15u ng=1
Xblp2 glp2 blp2 vref vss bp_driver wn=0.15u wp=0.15u ng=1
* bit 1: 18 fF, least size, tau 0.18 ns
Xbhp1 ghp1 bhp1 vref vss bp_driver wn=0.15u wp=0.15u ng=1
Xblp1 glp1 blp1 vref vss bp_driver wn=0.15u wp=0.15u ng=1
* bit 0: 17 fF, least size, tau 0.17 ns
Xb0p gb0p b0p vref vss bp_driver wn=0.15u wp=0.15u ng=1

* N side
* bit 8: 1.08 pF, R_on 55/60 ohm, tau 0.06/0.065 ns
Xbhn8 ghn8 bhn8 vref vss bp_driver wn=16u wp=48u ng=32
Xbln8 gln8 bln8 vref vss bp_driver wn=16u wp=48u ng=32
* bit 7: 559 fF, R_on 0.11k/0.12k, tau 0.06/0.067 ns
Xbhn7 ghn7 bhn7 vref vss bp_driver wn=8u wp=24u ng=16
Xbln7 gln7 bln7 vref vss bp_driver wn=8u wp=24u ng=16
* bit 6: 282 fF, R_on 0.2k/0.22k, tau 0.056/0.062 ns
Xbhn6 ghn6 bhn6 vref vss bp_driver wn=4.8u wp=12.8u ng=16
Xbln6 gln6 bln6 vref vss bp_driver wn=4.8u wp=12.8u ng=16
* bit 5: 153 fF, R_on 0.22k/0.43k, tau 0.034/0.066 ns
Xbhn5 ghn5 bhn5 vref vss bp_driver wn=2.4u wp=6.4u ng=8
Xbln5 gln5 bln5 vref vss bp_driver wn=2.4u wp=6.4u ng=8
* bit 4: 94 fF, tau 0.18/0.25 ns. At least size (0.34/0.98 ns) its PMOS let the DAC
* reset, faster with bits 8 to 5 at sixteen times, kick its plate to 1.349 V from drain
* to gate (xbhn4, convert, tt, 2026-12-26).
Xbhn4 ghn4 bhn4 vref vss bp_driver wn=0.3u wp=0.6u ng=1
Xbln4 gln4 bln4 vref vss bp_driver wn=0.3u wp=0.6u ng=1
* bit 3: 60 fF, tau 0.31 ns (PMOS; 0.62 ns at least size), for the same reason
Xbhn3 ghn3 bhn3 vref vss bp_driver wn=0.15u wp=0.3u ng=1
Xbln3 gln3 bln3 vref vss bp_driver wn=0.15u wp=0.3u ng=1
* bit 2: 40 fF, least size, tau 0.42 ns
Xbhn2 ghn2 bhn2 vref vss bp_driver wn=0.15u wp=0.15u ng=1
Xbln2 gln2 bln2 vref vss bp_driver wn=0.15u wp=0.15u ng=1
* bit 1: 18 fF, least size, tau 0.18 ns
Xbhn1 ghn1 bhn1 vref vss bp_driver wn=0.15u wp=0.15u ng=1
Xbln1 gln1 bln1 vref vss bp_driver wn=0.15u wp=0.15u ng=1
* bit 0: 17 fF, least size, tau 0.17 ns
Xb0n gb0n b0n vref vss bp_driver wn=0.15u wp=0.15u ng=1

* reference decoupling: 2 x 15 pF of cap_cmim (1.5 fF/um2), so that the common-mode kick's
* return through the PMOS-held halves leaves vref still; 10 ohm x 30 pF is 0.3 ns. With
* the drivers at sixteen times their settling size it held the trip shift from bit 8 at
* tt to -0.067 mV, where at eight times without it the shift was already -0.147 mV
* (trip_shift deck, extracted array, 2026-12-26).
Xdec1 vref vss cap_cmim w=100u l=100u
Xdec2 vref vss cap_cmim w=100u l=100u

.ends tabnix_analog
