* Comparator output logic and clock gate

.subckt cmp_logic outp outn clk cen clkc cmp valid vdd vss

* output inverters, equal loads for either held bit
Xinvp decn outp vdd vss sg13g2_inv_1
Xinvn decp outn vdd vss sg13g2_inv_1

* result latch, holds through the comparator reset
Xsetp cmp decn cmpb vdd vss sg13g2_nor2_1
Xsetn cmpb decp cmp vdd vss sg13g2_nor2_1

* valid: one output fallen
Xvalid valid decp decn vdd vss sg13g2_or2_1

* done latch: opened by valid, cleared while clk is low
Xtie high vdd vss sg13g2_tiehi
Xdone done doneb high valid clk vdd vss sg13g2_dlhr_1

* clock gate: clk and cen and not done
Xgate clkcb clk cen doneb vdd vss sg13g2_nand3_1

* clkc driver for the tail and precharge gates; inv_1, not inv_4: its slower
* edges couple less through the precharge devices' Cgd into the latch nodes
Xdrive clkc clkcb vdd vss sg13g2_inv_1

.ends cmp_logic
