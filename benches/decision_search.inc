* Comparator decisions on sampled CDAC top plates: the circuit, the trip search and the
* decisions beyond it, shared by the decision and decision_sweep decks. The deck that
* includes this file first sets steps, the number of bisection steps, and composes three
* vectors of equal length, one entry a run: sign1 and sign2, the side of the trip point
* after held bit 1 and after held bit 0, and od, the overdrive (V).
.include $ROOT/spice/cmp_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tight reltol: the default leaves about 0.5 mV of numerical scatter in the trip point
.option reltol=1e-5
.param vcm=0.6
.param period=35.714n
.param edge=100p

* Two slots of four clocks. In slot j the switches track from the clock fall at
* 4j-3.5, a set decision at rise 4j-3 on the tracking plates leaves the held bit
* (+set in slot 1, -set in slot 2), the input steps to xj at the fall after it,
* the switches hold at 4j-0.5, and the plates float through the test decision
* at rise 4j, half a clock later, as in conversion. Every run has these two slots
* alone, so the trip search and the decisions see the same history.
.param set=0.05 x1=0 x2=0

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* conversion clock, first rise at one period
Vclk clksrc 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
Rclk clksrc clkin 100
Xclk clkb clkin vdd 0 sg13g2_buf_2

* decision window: rises 1, 4, 5 and 8, changed while clk is low
Vcen1 censrc cenmid pulse(0 {vdd} {3.5*period} {edge} {edge} {2*period-edge} {4*period})
Vcen2 cenmid 0 pwl(0 {vdd} {1.5*period} {vdd} {1.5*period+edge} 0)
Rcen censrc cen 100

* differential input: the set value from each track's start, xj after the set decision
Vdiff diff 0 pwl(0 {set} {1.5*period} {set} {1.5*period+edge} {x1}
+ {4.5*period} {x1} {4.5*period+edge} {-set} {5.5*period} {-set} {5.5*period+edge} {x2})
Vcm cm 0 {vcm}
Einp srcp cm diff 0 0.5
Einn srcn cm diff 0 -0.5
Rinp srcp vinp 100
Rinn srcn vinn 100

* arrays at their reset pattern
Xdacp topp vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
Xdacn topn vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac

* comparator and its logic
Xcmp topp topn clkc outp outn vdd 0 comparator
Xlogic outp outn clkb cen clkc cmp valid vdd 0 cmp_logic

* Sampling below the comparator: mismatch samples draw in netlist order, and
* here the comparator keeps the draws it had with its plates driven.
* track three clocks of every four
Vsmp smpsrc 0 pulse(0 {vdd} {0.5*period} {edge} {edge} {3*period-edge} {4*period})
Rsmp smpsrc smp 100
Xsmp1 smpa smp vdd 0 sg13g2_buf_2
Xsmp2 smpb smpa vdd 0 sg13g2_buf_8

* sampling switches
Xbootp vinp topp vinn smpb vdd 0 bootstrap
Xbootn vinn topn vinp smpb vdd 0 bootstrap
* their isolated wells' junctions, which extraction leaves out
.include $ROOT/spice/bootstrap_wells.spice

* start the floating plates, the boot capacitors and the result latch defined
.ic v(topp)={vcm} v(topn)={vcm} v(xbootp.cp)={vdd} v(xbootn.cp)={vdd}
+ v(xbootp.cn)=0 v(xbootn.cn)=0 v(cmp)=0 v(xlogic.cmpb)={vdd}

.control
set T = 35.714e-9
save v(vdd) v(topp) v(topn) v(outp) v(outn) v(clkc) v(cmp)
* Every run is the same transient: a decision 1 uV beyond the trip point needs
* exactly the history of the search. It ends 2 ns past the clock fall after the
* second test, so that a clkc waiting for that fall is still seen.

* find both trip points by bisection within 10 mV, to 20 mV over 2^steps: x1 after held
* bit 1, x2 after held bit 0; keep the plate difference just before each test decision
let lo1 = -0.01
let hi1 = 0.01
let lo0 = -0.01
let hi0 = 0.01
let plo1 = 0
let phi1 = 0
let plo0 = 0
let phi0 = 0
let setbad = 0
let step = 0
while step < steps
  let x1 = (lo1 + hi1)/2
  let x0 = (lo0 + hi0)/2
  alterparam x1 = $&x1
  alterparam x2 = $&x0
  reset
  tran 100p 306n 0 0.5n
  let half = vecmax(v(vdd))/2
  let plate = v(topp) - v(topn)
* read cmp 0.45 T after each decision, the plates 0.2 ns before each test
  meas tran s1 find v(cmp) at=51.8n
  meas tran c1 find v(cmp) at=158.9n
  meas tran p1 find plate at=142.66n
  meas tran s2 find v(cmp) at=194.6n
  meas tran c2 find v(cmp) at=301.8n
  meas tran p2 find plate at=285.51n
  let b1 = c1 gt half
  let b0 = c2 gt half
  let sb = (s1 lt half) | (s2 gt half)
  set b1 = "$&b1"
  set b0 = "$&b0"
  set sb = "$&sb"
  set p1 = "$&p1"
  set p2 = "$&p2"
  setplot const
  destroy all
  if $sb > 0.5
    let setbad = 1
  end
  if $b1 > 0.5
    let hi1 = x1
    let phi1 = $p1
  else
    let lo1 = x1
    let plo1 = $p1
  end
  if $b0 > 0.5
    let hi0 = x0
    let phi0 = $p2
  else
    let lo0 = x0
    let plo0 = $p2
  end
  let step = step + 1
end
let trip1 = (lo1 + hi1)/2
let trip0 = (lo0 + hi0)/2

* trip points on the plates: the difference halfway across the last step
let trip1mv = 500*(plo1 + phi1)
let trip0mv = 500*(plo0 + phi0)
let offset = (trip1mv + trip0mv)/2
let hyst = abs(trip1mv - trip0mv)
* A trip point at the edge of the search lies outside it: print 1 V for the
* offset and the trip shift, so that both rows fail.
let outside = (hi1 gt 0.00999) | (lo1 lt -0.00999) | (hi0 gt 0.00999) | (lo0 lt -0.00999)
if outside > 0.5
  let offset = 1000
  let hyst = 1000
end
* trip points at the input, with the switches' pedestal and memory
let input1mv = 1000*trip1
let input0mv = 1000*trip0
echo "trip_held1_mv = $&trip1mv"
echo "trip_held0_mv = $&trip0mv"
echo "input_trip_held1_mv = $&input1mv"
echo "input_trip_held0_mv = $&input0mv"
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hyst"

* decide beyond each held bit's trip point, one run of both slots for each entry
* of od, on the sides that sign1 and sign2 give
let runs = length(od)
let tdec = vector(2*runs)
let wrong = vector(2*runs)
let slowest = 0
let bad = setbad + outside
let idx = 0
while idx < runs
  let r = idx + 1
  set rr = "$&r"
  let runworst = 0
  let x1 = trip1 + sign1[idx]*od[idx]
  let x0 = trip0 + sign2[idx]*od[idx]
  alterparam x1 = $&x1
  alterparam x2 = $&x0
  reset
  tran 100p 306n
  let half = vecmax(v(vdd))/2
  let diffo = v(outp) - v(outn)
  let apart = abs(diffo)
  meas tran s1 find v(cmp) at=51.8n
  meas tran s2 find v(cmp) at=194.6n
  let sb = (s1 lt half) | (s2 gt half)
  foreach j 1 2
    let k = 4*$j
    let start = k*$T - 2e-9
    let stop = (k + 0.5)*$T
    let readat = (k + 0.45)*$T
    meas tran held$j find v(cmp) at=$&readat
    let dec = held$j gt half
    let want = (sign1[idx] gt 0)*(2 - $j) + (sign2[idx] gt 0)*($j - 1)
    let level = -half
    if dec > 0.5
      let level = half
    end
    let miss = dec ne want
    let td = $T/2
    let toff = 0
    let parts = (time gt start + 1e-9) & (time lt stop) & (apart gt half)
    let tfirst = vecmin(time + (1 - parts))
    if tfirst < stop
      meas tran tclk$j when v(clkc)=$&half rise=1 from=$&start
      meas tran tpart$j when diffo=$&level cross=1 from=$&start
      let td = tpart$j - tclk$j
      let tp = tpart$j
      meas tran toff$j when v(clkc)=$&half fall=1 from=$&tp
      let toff = toff$j - tpart$j
    else
      let miss = 1
    end
    if miss > 0.5
      let td = $T/2
    end
    let slot = 2*idx + $j - 1
    let tdec[slot] = td
    let wrong[slot] = miss
    if toff > slowest
      let slowest = toff
    end
    if td > runworst
      let runworst = td
    end
    let tdns = 1e9*td
    echo "t_dec_{$rr}_{$j}_ns = $&tdns"
    echo "decision_{$rr}_{$j} = $&dec"
  end
  if sb > 0.5
    let bad = 1
  end
  let odmv = 1e3*od[idx]
  let worst = 1e9*runworst
  echo "od_{$rr}_mv = $&odmv"
  echo "t_dec_{$rr}_ns = $&worst"
  setplot const
  destroy all
  let idx = idx + 1
end

* a wrong held bit, a trip point outside the search, or a wrong or missing
* decision prints half a period for both times, so both rows fail
let tdns = 1e9*vecmax(tdec)
let offns = 1e9*slowest
if bad + vecmax(wrong) > 0.5
  let tdns = 1e9*$T/2
  let offns = 1e9*$T/2
end
echo "clkc_off_ns = $&offns"
echo "t_dec_ns = $&tdns"
.endc
