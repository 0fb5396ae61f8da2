Comparator input-referred noise, an estimate from .noise at held integration levels
.include $ROOT/spice/cmp_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm=0.6
.param edge=100p
* differential input of the transient, for the integration gain
.param vid=1m

* supplies
Vdd vdd 0 {vdd}

* clock: reset, then one decision from 5 ns; DC high for the held analyses
Vclk clksrc 0 dc {vdd} pulse(0 {vdd} 5n {edge} {edge} 10n 20n 1)
Rclk clksrc clkin 100 noisy=0
Xclk clkb clkin vdd 0 sg13g2_buf_2
Vcen censrc 0 {vdd}
Rcen censrc cen 100 noisy=0

* inputs at vcm; vid in the transient only, 1 V differential in .ac
* The source resistors are silent, so the figure is the comparator's own.
Vinp srcp 0 dc {vcm} ac 0.5 pwl(0 {vcm+vid/2} 1 {vcm+vid/2})
Vinn srcn 0 dc {vcm} ac -0.5 pwl(0 {vcm-vid/2} 1 {vcm-vid/2})
Rinp srcp inp 100 noisy=0
Rinn srcn inn 100 noisy=0

* comparator with its output logic as load
Xcmp inp inn clkc outp outn vdd 0 comparator
Xlogic outp outn clkb cen clkc cmp valid vdd 0 cmp_logic

* holds on dip, din, outp, outn: open (1 Tohm) in the transient, 1 mOhm for .noise
Rhdp xcmp.dip hdp 1e12 noisy=0
Rhdn xcmp.din hdn 1e12 noisy=0
Rhop outp hop 1e12 noisy=0
Rhon outn hon 1e12 noisy=0
Vhdp hdp 0 dc {vdd}
Vhdn hdn 0 dc {vdd}
Vhop hop 0 dc {vdd}
Vhon hon 0 dc {vdd}

* differential hold currents as voltages (1 V per A)
Hint iint iintn Vhdp 1
Hintn iintn 0 Vhdn -1
Hlat ilat ilatn Vhop 1
Hlatn ilatn 0 Vhon -1

.option sparse
* the clock gate's latch starts cleared, so the held analyses find clkc high
.nodeset v(xlogic.done)=0

.control
* transient: clkc rise, latch turn-on (outputs 5 % down), mid-integration
tran 2p 10n
let supply = v(vdd)[0]
let half = supply/2
let vd = v(inp) - v(inn)
let dcm = (v(xcmp.dip) + v(xcmp.din))/2
let ocm = (v(outp) + v(outn))/2
let dd = v(xcmp.din) - v(xcmp.dip)
meas tran t_clk when v(clkc)=half rise=1
let onlevel = 0.95*supply
meas tran t_on when ocm=onlevel fall=1
meas tran dcm_start find dcm at=t_clk
meas tran dcm_on find dcm at=t_on
meas tran ocm_on find ocm at=t_on
meas tran dd_on find dd at=t_on
meas tran vd_on find vd at=t_on
let midlevel = (dcm_start + dcm_on)/2
meas tran t_mid when dcm=midlevel fall=1
meas tran dcm_mid find dcm at=t_mid
meas tran ocm_mid find ocm at=t_mid
let t_int = t_on - t_clk
let a0 = dd_on/vd_on
echo "t_int_s,a0,t_mid_s,dcm_mid_v,ocm_mid_v,dcm_on_v,ocm_on_v" > noise_levels.csv
echo "$&t_int,$&a0,$&t_mid,$&dcm_mid,$&ocm_mid,$&dcm_on,$&ocm_on" >> noise_levels.csv
* keep the levels as strings: the vectors stay behind in the transient's plot
set supply = "$&supply"
set dcm_mid = "$&dcm_mid"
set ocm_mid = "$&ocm_mid"
set dcm_on = "$&dcm_on"
set ocm_on = "$&ocm_on"

* integration: nodes held at their mid-integration levels
alter rhdp = 1e-3
alter rhdn = 1e-3
alter rhop = 1e-3
alter rhon = 1e-3
alter vhdp dc = $dcm_mid
alter vhdn dc = $dcm_mid
alter vhop dc = $ocm_mid
alter vhon dc = $ocm_mid
op
let clkc_v = v(clkc)
let cs_v = v(xcmp.cs)
echo "point,clkc_v,cs_v,supply_v" > noise_ops.csv
echo "mid,$&clkc_v,$&cs_v,$supply" >> noise_ops.csv
noise v(iint) vinp dec 20 1e3 1e11
setplot noise1
wrdata noise_int.dat onoise_spectrum
ac dec 20 1e3 1e11
let gain = mag(v(iint))
wrdata noise_int_gain.dat gain

* latch: nodes held where the latch turns on, dip and din driven for its gain
alter vhdp dc = $dcm_on
alter vhdn dc = $dcm_on
alter vhop dc = $ocm_on
alter vhon dc = $ocm_on
alter vinp acmag = 0
alter vinn acmag = 0
alter vhdp acmag = 0.5
alter vhdn acmag = -0.5
op
let clkc_v = v(clkc)
let cs_v = v(xcmp.cs)
echo "on,$&clkc_v,$&cs_v,$supply" >> noise_ops.csv
noise v(ilat) vinp dec 20 1e3 1e11
setplot noise3
wrdata noise_latch.dat onoise_spectrum
ac dec 20 1e3 1e11
let gain = mag(v(ilat))
wrdata noise_latch_gain.dat gain
.endc
.end
