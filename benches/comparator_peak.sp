Comparator kickback peak on floating CDAC top plates
.include $ROOT/spice/cmp_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tight reltol: the default tolerates 0.6 mV of error on a floating plate
.option reltol=1e-5
.param vcm=0.6
.param period=35.714n
.param edge=100p

* overdrives of the two decisions (V)
.param od1=0.001 od2=-0.001

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* conversion clock, first rise at one period
Vclk clksrc 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
Rclk clksrc clkin 100
Xclk clkb clkin vdd 0 sg13g2_buf_2

* two slots of five clocks: track 3 T from a clock fall, hold, one decision at 5 T and 10 T
Vsmp smpsrc 0 pulse(0 {vdd} {1.5*period} {edge} {edge} {3*period-edge} {5*period})
Rsmp smpsrc smp 100
Xsmp1 smpa smp vdd 0 sg13g2_buf_2
Xsmp2 smpb smpa vdd 0 sg13g2_buf_8
Vcen censrc 0 pulse(0 {vdd} {4.5*period} {edge} {edge} {period-edge} {5*period})
Rcen censrc cen 100

* inputs step between the slots, while the switches are open
Vinp srcp 0 pwl(0 {vcm+od1/2} {5.5*period} {vcm+od1/2} {5.5*period+edge} {vcm+od2/2})
Vinn srcn 0 pwl(0 {vcm-od1/2} {5.5*period} {vcm-od1/2} {5.5*period+edge} {vcm-od2/2})
Rinp srcp vinp 100
Rinn srcn vinn 100

* sampling switches and arrays at their reset pattern
Xbootp vinp topp vinn smpb vdd 0 bootstrap
Xbootn vinn topn vinp smpb vdd 0 bootstrap
Xdacp topp vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
Xdacn topn vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac

* comparator and its logic
Xcmp topp topn clkc outp outn vdd 0 comparator
Xlogic outp outn clkb cen clkc cmp valid vdd 0 cmp_logic

.control
save v(topp) v(topn) v(clkc) v(vdd)
tran 20p 365n uic
let vd = v(topp) - v(topn)
let half = v(vdd)[0] / 2

* each decision: plates 0.5 ns before clkc rises, then the largest excursion in 3 ns
meas tran tc1 when v(clkc)=$&half rise=1
meas tran tc2 when v(clkc)=$&half rise=2
let b1 = tc1 - 0.5e-9
let e1 = tc1 + 3e-9
let b2 = tc2 - 0.5e-9
let e2 = tc2 + 3e-9
meas tran v01 find vd at=$&b1
meas tran hi1 max vd from=$&tc1 to=$&e1
meas tran lo1 min vd from=$&tc1 to=$&e1
meas tran v02 find vd at=$&b2
meas tran hi2 max vd from=$&tc2 to=$&e2
meas tran lo2 min vd from=$&tc2 to=$&e2

* larger of the rise and the fall from the plates before, in mV
let up1 = abs(hi1 - v01)
let down1 = abs(lo1 - v01)
let up2 = abs(hi2 - v02)
let down2 = abs(lo2 - v02)
let peak_pos_mv = 1000 * ((up1 ge down1) * up1 + (up1 lt down1) * down1)
let peak_neg_mv = 1000 * ((up2 ge down2) * up2 + (up2 lt down2) * down2)
let peak_mv = (peak_pos_mv ge peak_neg_mv) * peak_pos_mv + (peak_pos_mv lt peak_neg_mv) * peak_neg_mv
print peak_pos_mv peak_neg_mv peak_mv
.endc
.end
