Comparator decision time from 1 uV to 100 mV beyond the trip point on sampled CDAC top plates
* The trip search to 0.3 uV (16 steps), then one run for each overdrive, both decisions
* against the held bit, for the datasheet's decision time against ln(1/Vid). The circuit,
* the search and the decisions are in decision_search.inc.
.control
let steps = 16
compose sign1 values (-1) (-1) (-1) (-1) (-1) (-1)
compose sign2 values 1 1 1 1 1 1
compose od values 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1
.endc
.include $ROOT/benches/decision_search.inc
.end
