Kickback residue of the bare StrongARM latch on floating CDAC top plates
.include $ROOT/spice/cmp_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tolerances, overdrives, supplies, clock, windows, input steps, switches and arrays
.include $ROOT/benches/kickback_common.spice

* bare latch: the comparator's own latch, M11 and Meq included, without MN1 and MN2;
* schematic, no wire loads, as the schematic comparator
Xlatch topp topn clkc outp outn dip din cs vdd 0 sa_latch

Xlogic outp outn clkb cen clkc cmp valid vdd 0 cmp_logic

.control
save v(topp) v(topn) v(outp) v(outn) v(clkc)
tran 100p 3.268u 0 0.5n uic
wrdata kickback.dat v(topp) v(topn) v(outp) v(outn) v(clkc)
.endc
.end
