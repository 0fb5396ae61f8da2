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

* arrays
Xdacp topp bhp8 bhp7 bhp6 bhp5 bhp4 bhp3 bhp2 bhp1
+ blp8 blp7 blp6 blp5 blp4 blp3 blp2 blp1 b0p vss cdac
Xdacn topn bhn8 bhn7 bhn6 bhn5 bhn4 bhn3 bhn2 bhn1
+ bln8 bln7 bln6 bln5 bln4 bln3 bln2 bln1 b0n vss cdac

* comparator, its output inverters, latch and self-timed clock
Xclk clkb clk vdd vss sg13g2_buf_2
Xcmp topp topn clkc outp outn vdd vss comparator
Xlogic outp outn clkb cen clkc cmp valid vdd vss cmp_logic

* driver inputs: P higher (sp) drops P's high half and lifts N's low half
Xghp8 ghp8 sp8 vdd vss sg13g2_buf_2
Xghp7 ghp7 sp7 vdd vss sg13g2_buf_1
Xghp6 ghp6 sp6 vdd vss sg13g2_buf_1
Xghp5 ghp5 sp5 vdd vss sg13g2_buf_1
Xghp4 ghp4 sp4 vdd vss sg13g2_buf_1
Xghp3 ghp3 sp3 vdd vss sg13g2_buf_1
Xghp2 ghp2 sp2 vdd vss sg13g2_buf_1
Xghp1 ghp1 sp1 vdd vss sg13g2_buf_1
Xgb0p gb0p sp0 vdd vss sg13g2_buf_1
Xgln8 gln8 sp8 vdd vss sg13g2_inv_2
Xgln7 gln7 sp7 vdd vss sg13g2_inv_1
Xgln6 gln6 sp6 vdd vss sg13g2_inv_1
Xgln5 gln5 sp5 vdd vss sg13g2_inv_1
Xgln4 gln4 sp4 vdd vss sg13g2_inv_1
Xgln3 gln3 sp3 vdd vss sg13g2_inv_1
Xgln2 gln2 sp2 vdd vss sg13g2_inv_1
Xgln1 gln1 sp1 vdd vss sg13g2_inv_1

* driver inputs: N higher (sn) drops N's high half and lifts P's low half
Xghn8 ghn8 sn8 vdd vss sg13g2_buf_2
Xghn7 ghn7 sn7 vdd vss sg13g2_buf_1
Xghn6 ghn6 sn6 vdd vss sg13g2_buf_1
Xghn5 ghn5 sn5 vdd vss sg13g2_buf_1
Xghn4 ghn4 sn4 vdd vss sg13g2_buf_1
Xghn3 ghn3 sn3 vdd vss sg13g2_buf_1
Xghn2 ghn2 sn2 vdd vss sg13g2_buf_1
Xghn1 ghn1 sn1 vdd vss sg13g2_buf_1
Xgb0n gb0n sn0 vdd vss sg13g2_buf_1
Xglp8 glp8 sn8 vdd vss sg13g2_inv_2
Xglp7 glp7 sn7 vdd vss sg13g2_inv_1
Xglp6 glp6 sn6 vdd vss sg13g2_inv_1
Xglp5 glp5 sn5 vdd vss sg13g2_inv_1
Xglp4 glp4 sn4 vdd vss sg13g2_inv_1
Xglp3 glp3 sn3 vdd vss sg13g2_inv_1
Xglp2 glp2 sn2 vdd vss sg13g2_inv_1
Xglp1 glp1 sn1 vdd vss sg13g2_inv_1

* P-side drivers
Xbhp8 ghp8 bhp8 vref vss bp_driver wn=4u wp=8u
Xbhp7 ghp7 bhp7 vref vss bp_driver wn=2u wp=4u
Xbhp6 ghp6 bhp6 vref vss bp_driver wn=1u wp=2u
Xbhp5 ghp5 bhp5 vref vss bp_driver wn=0.5u wp=1u
Xbhp4 ghp4 bhp4 vref vss bp_driver wn=0.3u wp=0.6u
Xbhp3 ghp3 bhp3 vref vss bp_driver wn=0.3u wp=0.6u
Xbhp2 ghp2 bhp2 vref vss bp_driver wn=0.3u wp=0.6u
Xbhp1 ghp1 bhp1 vref vss bp_driver wn=0.3u wp=0.6u
Xblp8 glp8 blp8 vref vss bp_driver wn=4u wp=8u
Xblp7 glp7 blp7 vref vss bp_driver wn=2u wp=4u
Xblp6 glp6 blp6 vref vss bp_driver wn=1u wp=2u
Xblp5 glp5 blp5 vref vss bp_driver wn=0.5u wp=1u
Xblp4 glp4 blp4 vref vss bp_driver wn=0.3u wp=0.6u
Xblp3 glp3 blp3 vref vss bp_driver wn=0.3u wp=0.6u
Xblp2 glp2 blp2 vref vss bp_driver wn=0.3u wp=0.6u
Xblp1 glp1 blp1 vref vss bp_driver wn=0.3u wp=0.6u
Xb0p gb0p b0p vref vss bp_driver wn=0.3u wp=0.6u

* N-side drivers
Xbhn8 ghn8 bhn8 vref vss bp_driver wn=4u wp=8u
Xbhn7 ghn7 bhn7 vref vss bp_driver wn=2u wp=4u
Xbhn6 ghn6 bhn6 vref vss bp_driver wn=1u wp=2u
Xbhn5 ghn5 bhn5 vref vss bp_driver wn=0.5u wp=1u
Xbhn4 ghn4 bhn4 vref vss bp_driver wn=0.3u wp=0.6u
Xbhn3 ghn3 bhn3 vref vss bp_driver wn=0.3u wp=0.6u
Xbhn2 ghn2 bhn2 vref vss bp_driver wn=0.3u wp=0.6u
Xbhn1 ghn1 bhn1 vref vss bp_driver wn=0.3u wp=0.6u
Xbln8 gln8 bln8 vref vss bp_driver wn=4u wp=8u
Xbln7 gln7 bln7 vref vss bp_driver wn=2u wp=4u
Xbln6 gln6 bln6 vref vss bp_driver wn=1u wp=2u
Xbln5 gln5 bln5 vref vss bp_driver wn=0.5u wp=1u
Xbln4 gln4 bln4 vref vss bp_driver wn=0.3u wp=0.6u
Xbln3 gln3 bln3 vref vss bp_driver wn=0.3u wp=0.6u
Xbln2 gln2 bln2 vref vss bp_driver wn=0.3u wp=0.6u
Xbln1 gln1 bln1 vref vss bp_driver wn=0.3u wp=0.6u
Xb0n gb0n b0n vref vss bp_driver wn=0.3u wp=0.6u

.ends tabnix_analog
