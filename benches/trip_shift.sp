Comparator trip shift from the bottom-plate drivers: trip points with bits 8 to 5 moved
.include $ROOT/spice/tabnix_analog.spice
.include $ROOT/spice/cmp_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The whole analog top as in conversion: both arrays with their 34 drivers and
* pre-drivers, the reference through 10 ohm, the comparator with its logic. Eleven
* blocks of one track and seven decisions on the floating plates, each block with
* its own DAC pattern: 0 and 1 the reset pattern, then bits 8, 7, 6, 5 moved by
* sp and by sn in turn, and last bits 8 to 5 all moved by sp, the check that the
* shifts add. A block's bits move while its switches track and the input is at
* zero, so the plates hold the state that a conversion reaches after those moves
* (the same top-plate voltages, the same bottom-plate pattern), the moves settled.
* Each decision's input is set by a bisection on the plates: an ideal vernier,
* 2 fF from each plate to a source, moves the plate difference after every
* decision, up if the comparator said N higher and down if P. Block 0 searches
* +-8 mV about zero (the offset); the later blocks +-1 mV about block 0's result.
* tabnix.trip_shift reads each decision's plate difference 0.2 ns before clkc and
* its result, and brackets each pattern's trip point.

.param vcm=0.6
.param period=35.714n
.param edge=100p
* decisions a block, block length in clocks, search ranges (V), vernier gain
.param ndec=7 nblock=8 range0=0.016 range1=0.002 cv=2f gv=1390
* start of each block's track, plus 5 ns: its DAC pattern is set then
.param tb2={(3.5+8*2)*period+5n} tb3={(3.5+8*3)*period+5n} tb4={(3.5+8*4)*period+5n}
.param tb5={(3.5+8*5)*period+5n} tb6={(3.5+8*6)*period+5n} tb7={(3.5+8*7)*period+5n}
.param tb8={(3.5+8*8)*period+5n} tb9={(3.5+8*9)*period+5n} tb10={(3.5+8*10)*period+5n}
.param tb11={(3.5+8*11)*period+5n}

* supplies; the reference through its 10 ohm source, as in convert
Vdd vdd 0 {vdd}
Vrefsrc vrefsrc 0 {vref}
Rref vrefsrc vref 10

* conversion clock, rise k at (k+1) periods
Vclk clksrc 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
Rclk clksrc clk 100

* track one clock from the fall of 2+8b (block b); decide at the seven rises after
Vsmp smpsrc 0 pulse(0 {vdd} {3.5*period} {edge} {edge} {period-edge} {nblock*period})
Rsmp smpsrc smp 100
Vcen censrc 0 pulse(0 {vdd} {4.5*period+1n} {edge} {edge} {ndec*period-edge} {nblock*period})
Rcen censrc cen 100

* input at zero through the source impedance
Vinp srcp 0 {vcm}
Vinn srcn 0 {vcm}
Rinp srcp vinp 100
Rinn srcn vinn 100

* DAC lines: each high through its blocks (sp8 in 2 and 10, sn8 in 3, sp7 in 4 and 10, ...)
Vsp8 gsp8 0 pwl(0 0 {tb2} 0 {tb2+edge} {vdd} {tb3} {vdd} {tb3+edge} 0 {tb10} 0 {tb10+edge} {vdd} {tb11} {vdd} {tb11+edge} 0)
Vsn8 gsn8 0 pwl(0 0 {tb3} 0 {tb3+edge} {vdd} {tb4} {vdd} {tb4+edge} 0)
Vsp7 gsp7 0 pwl(0 0 {tb4} 0 {tb4+edge} {vdd} {tb5} {vdd} {tb5+edge} 0 {tb10} 0 {tb10+edge} {vdd} {tb11} {vdd} {tb11+edge} 0)
Vsn7 gsn7 0 pwl(0 0 {tb5} 0 {tb5+edge} {vdd} {tb6} {vdd} {tb6+edge} 0)
Vsp6 gsp6 0 pwl(0 0 {tb6} 0 {tb6+edge} {vdd} {tb7} {vdd} {tb7+edge} 0 {tb10} 0 {tb10+edge} {vdd} {tb11} {vdd} {tb11+edge} 0)
Vsn6 gsn6 0 pwl(0 0 {tb7} 0 {tb7+edge} {vdd} {tb8} {vdd} {tb8+edge} 0)
Vsp5 gsp5 0 pwl(0 0 {tb8} 0 {tb8+edge} {vdd} {tb9} {vdd} {tb9+edge} 0 {tb10} 0 {tb10+edge} {vdd} {tb11} {vdd} {tb11+edge} 0)
Vsn5 gsn5 0 pwl(0 0 {tb9} 0 {tb9+edge} {vdd} {tb10} {vdd} {tb10+edge} 0)
Rsp8 gsp8 sp8 100
Rsn8 gsn8 sn8 100
Rsp7 gsp7 sp7 100
Rsn7 gsn7 sn7 100
Rsp6 gsp6 sp6 100
Rsn6 gsn6 sn6 100
Rsp5 gsp5 sp5 100
Rsn5 gsn5 sn5 100

Xanalog vinp vinn clk smp cen sp8 sp7 sp6 sp5 0 0 0 0 0
+ sn8 sn7 sn6 sn5 0 0 0 0 0 cmp vref vdd 0 tabnix_analog

* Bisection (ideal bench elements). After the decision at the rise of clock k
* the vernier moves by range/2^(j+2) at the clock fall, j = k - 4 - 8b the
* decision's place in block b; the sign is the comparator's, cmp high = P higher.
* base holds block 0's search and keeps its result; loc holds a later block's
* and is cleared while that block tracks.
.func fidx(t) {floor(t/period - 1.5) - 4}
.func fblk(t) {floor((floor(t/period - 1.5) - 4)/nblock)}
.func fpos(t) {floor(t/period - 1.5) - 4 - nblock*floor((floor(t/period - 1.5) - 4)/nblock)}
.func fstep(t) {(fidx(t) >= 0) * (fpos(t) < ndec) * pow(2, -(fpos(t) + 2))}
* update window: 1.9 ns of area from 1 ns after each clock fall
Vwin win 0 pulse(0 1 {1.5*period+1n} {edge} {edge} 1.8n {period})
Cbase base 0 1p
Bbase 0 base I = {1p/1.9n} * v(win) * (1 - 2*v(cmp)/{vdd}) * (fblk(time) < 0.5) * {range0} * fstep(time)
Cloc loc 0 1p
Bloc 0 loc I = {1p/1.9n} * v(win) * (1 - 2*v(cmp)/{vdd}) * (fblk(time) > 0.5) * {range1} * fstep(time)
Sloc loc 0 smpsrc 0 swclear
.model swclear sw vt=0.5 vh=0 ron=1 roff=1e15
* the vernier: gv*cv is about the loaded plate's capacitance, so v(base)+v(loc) is about
* the plate difference it adds; 2 fF is 0.07 % of a plate, the same on both. It is zero
* while a block tracks and steps to base+loc 5 ns after the switches open: a value held
* through the track would be lost, the switches driving the plates.
Vhold hold 0 pulse(0 1 {4.5*period+5n} {edge} {edge} {ndec*period-5n-edge} {nblock*period})
Bvp vvp 0 V = {gv/2} * (v(base) + v(loc)) * v(hold)
Bvn vvn 0 V = {-gv/2} * (v(base) + v(loc)) * v(hold)
Cvp xanalog.topp vvp {cv}
Cvn xanalog.topn vvn {cv}

* reltol 1e-4: 1e-5 moved the trip points by under 5 uV for 1.8 times the run time (tt, first
* three blocks, 2026-12-26)
.option method=gear reltol=1e-4
* rshunt: 1 Tohm from every node to ground, as in the dac_weights deck. Without it the run at
* ss_cold stopped at 3.04 us on a time step too small in a switch's isolated-well diode; 1 Tohm
* on the 2.8 pF plates is 2.8 s against runs of 3.3 us. With the drivers of bits 8 to 5 at
* sixteen times their settling size it stopped again at 2.47 us, in another diode of that
* well; gmin 1e-10 (from 1e-12) let it end. It is 60 pA across a plate's junction at 0.6 V,
* alike on both plates, and the trip is read from the plates just before each clkc.
.option rshunt=1e12 gmin=1e-10
.save v(xanalog.topp) v(xanalog.topn) v(xanalog.clkc) v(cmp) v(xanalog.outp) v(xanalog.outn)
+ v(sp8) v(sn8) v(sp7) v(sn7) v(sp6) v(sn6) v(sp5) v(sn5)

.control
set wr_singlescale
* the last block's last decision at 91 periods, its result read 0.45 period later
tran 100p 3.2698u 0 0.5n uic
wrdata trip_shift.dat v(xanalog.topp) v(xanalog.topn) v(xanalog.clkc) v(cmp) v(xanalog.outp) v(xanalog.outn) v(sp8) v(sn8) v(sp7) v(sn7) v(sp6) v(sn6) v(sp5) v(sn5)
.endc
.end
