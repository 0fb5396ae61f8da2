* Shared by the kickback and kickback_bare benches: tolerances, the twelve overdrives,
* supplies, clock, sampling and decision windows, the input steps, both sampling
* switches and both arrays. The including deck adds the comparator and runs the transient.

* tight reltol: the default tolerates 0.6 mV of error on a floating plate
.option reltol=1e-5
.param vcm=0.6
.param period=35.714n
.param edge=100p

* overdrives, one a slot of seven clocks (V)
.param od1=0.001 od2=-0.001 od3=0.01 od4=-0.01 od5=0.1 od6=-0.1
.param od7=0.3 od8=-0.3 od9=0.6 od10=-0.6 od11=0.9 od12=-0.9

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* conversion clock, first rise at one period
Vclk clksrc 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
Rclk clksrc clkin 100
Xclk clkb clkin vdd 0 sg13g2_buf_2

* track three clocks from a clock fall, then three decisions with no DAC move;
* the first slot only charges the boot capacitors
Vsmp smpsrc 0 pulse(0 {vdd} {7.5*period} {edge} {edge} {3*period-edge} {7*period})
Rsmp smpsrc smp 100
Xsmp1 smpa smp vdd 0 sg13g2_buf_2
Xsmp2 smpb smpa vdd 0 sg13g2_buf_8
Vcen censrc 0 pulse(0 {vdd} {10.5*period} {edge} {edge} {3*period-edge} {7*period})
Rcen censrc cen 100

* inputs step as each slot starts tracking
Vinp srcp 0 pwl(0 {vcm+od1/2}
+ {14.5*period} {vcm+od1/2} {14.5*period+edge} {vcm+od2/2}
+ {21.5*period} {vcm+od2/2} {21.5*period+edge} {vcm+od3/2}
+ {28.5*period} {vcm+od3/2} {28.5*period+edge} {vcm+od4/2}
+ {35.5*period} {vcm+od4/2} {35.5*period+edge} {vcm+od5/2}
+ {42.5*period} {vcm+od5/2} {42.5*period+edge} {vcm+od6/2}
+ {49.5*period} {vcm+od6/2} {49.5*period+edge} {vcm+od7/2}
+ {56.5*period} {vcm+od7/2} {56.5*period+edge} {vcm+od8/2}
+ {63.5*period} {vcm+od8/2} {63.5*period+edge} {vcm+od9/2}
+ {70.5*period} {vcm+od9/2} {70.5*period+edge} {vcm+od10/2}
+ {77.5*period} {vcm+od10/2} {77.5*period+edge} {vcm+od11/2}
+ {84.5*period} {vcm+od11/2} {84.5*period+edge} {vcm+od12/2})
Vinn srcn 0 pwl(0 {vcm-od1/2}
+ {14.5*period} {vcm-od1/2} {14.5*period+edge} {vcm-od2/2}
+ {21.5*period} {vcm-od2/2} {21.5*period+edge} {vcm-od3/2}
+ {28.5*period} {vcm-od3/2} {28.5*period+edge} {vcm-od4/2}
+ {35.5*period} {vcm-od4/2} {35.5*period+edge} {vcm-od5/2}
+ {42.5*period} {vcm-od5/2} {42.5*period+edge} {vcm-od6/2}
+ {49.5*period} {vcm-od6/2} {49.5*period+edge} {vcm-od7/2}
+ {56.5*period} {vcm-od7/2} {56.5*period+edge} {vcm-od8/2}
+ {63.5*period} {vcm-od8/2} {63.5*period+edge} {vcm-od9/2}
+ {70.5*period} {vcm-od9/2} {70.5*period+edge} {vcm-od10/2}
+ {77.5*period} {vcm-od10/2} {77.5*period+edge} {vcm-od11/2}
+ {84.5*period} {vcm-od11/2} {84.5*period+edge} {vcm-od12/2})
Rinp srcp vinp 100
Rinn srcn vinn 100

* sampling switches and arrays at their reset pattern
Xbootp vinp topp vinn smpb vdd 0 bootstrap
Xbootn vinn topn vinp smpb vdd 0 bootstrap
* their isolated wells' junctions, which extraction leaves out
.include $ROOT/spice/bootstrap_wells.spice
Xdacp topp vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
Xdacn topn vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
