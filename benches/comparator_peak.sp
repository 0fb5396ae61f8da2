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
* their isolated wells' junctions, which extraction leaves out
.include $ROOT/spice/bootstrap_wells.spice
Xdacp topp vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
Xdacn topn vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac

* comparator and its logic
Xcmp topp topn clkc outp outn vdd 0 comparator
Xlogic outp outn clkb cen clkc cmp valid vdd 0 cmp_logic

* the plates, outputs and clkc for tabnix.kickback, which reads each decision: the peak is the
* largest excursion of the plate difference within 3 ns of clkc rising, from 0.2 ns before it
.control
set wr_singlescale
save v(topp) v(topn) v(outp) v(outn) v(clkc)
tran 20p 400n uic
wrdata kickback.dat v(topp) v(topn) v(outp) v(outn) v(clkc)
.endc
.end
