"""The model's short block decks: the text of each, and the schedule its reader needs.

Each deck includes the run's header (models, corner, sample, vdd, vref) and the
cells' netlist, so it sees the corner and mismatch sample that signoff gives.
"""

import os

import numpy as np

from tabnix.waves import crossings
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VCM = 0.6
EDGE = 100e-12
SOURCE_OHM = 100
PERIOD = 1 / 28e6


def stdcells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def _pwl(points):
    """ngspice PWL text from (time, value) pairs, which must not run backwards."""
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 < t0:
            raise ValueError(f"PWL time runs backwards at {t1:.4e} s")
    return " ".join(f"{t:.6e} {v:.6f}" if not isinstance(v, str) else f"{t:.6e} {v}" for t, v in points)


def _windows_pwl(windows, high):
    """A logic line high over each (start, stop) window."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + EDGE, high), (stop, high), (stop + EDGE, 0.0)]
    return _pwl(points)


# --- arrays and sampling --------------------------------------------------------------------

@dataclass(frozen=True)
class ArraySchedule:
    """Times of the array and sampling deck (s).

    A warm-up track, then a block at zero input that holds and steps each of the
    18 half pairs in turn (P's 8..0, then N's 8..0), then ten ramped samples: each
    of five levels approached with a rising and a falling input, and last a step
    of the input while the plates hold, for the feedthrough.
    """
    warm: tuple = (40e-9, 140e-9)
    block_track: tuple = (160e-9, 260e-9)
    first_slot: float = 280e-9
    slot: float = 25e-9
    step: float = 12e-9
    ramps_start: float = 750e-9
    ramp_period: float = 100e-9
    ramp_track: float = 80e-9
    read_after_open: float = 18e-9
    levels: tuple = (-1.0, -0.5, 0.0, 0.5, 1.0)
    # differential V/s: half the -1 dBFS sine's largest slope at 998.8 kHz (5.6 V/us); the lag
    # is read as the difference over twice this slope, so any slope well above the noise serves
    slope: float = 2.8e6
    feed_step_at: float = 1760e-9
    feed_to: float = -1.0
    feed_read: float = 30e-9
    stop: float = 1800e-9

    def slots(self):
        """(line, direction, bit, start) of each of the 18 steps."""
        found = []
        for index in range(18):
            direction = "p" if index < 9 else "n"
            bit = 8 - index % 9
            found.append((f"s{direction}{bit}", direction, bit, self.first_slot + index * self.slot))
        return found

    def ramps(self):
        """(level, slope sign, switch-open time) of each ramped sample."""
        found = []
        for index in range(2 * len(self.levels)):
            level = self.levels[index // 2]
            sign = 1 if index % 2 == 0 else -1
            opened = self.ramps_start + index * self.ramp_period + self.ramp_track
            found.append((level, sign, opened))
        return found

    def differential_input(self):
        """PWL points of the differential input."""
        points = [(0.0, 0.0)]
        for level, sign, opened in self.ramps():
            start = opened - self.ramp_track
            points += [(start, points[-1][1]), (start + 1e-9, level - sign * self.slope * (self.ramp_track - 1e-9)),
                       (opened, level)]
        last = points[-1][1]
        points += [(self.feed_step_at, last), (self.feed_step_at + 1e-9, self.feed_to)]
        return points


def array_deck(header, netlist, schedule=ArraySchedule()):
    """Both arrays with their drivers, switches and comparator in reset, as in conversion."""
    diff = schedule.differential_input()
    vinp = [(t, VCM + v / 2) for t, v in diff]
    vinn = [(t, VCM - v / 2) for t, v in diff]
    windows = [schedule.warm, schedule.block_track] + [
        (opened - schedule.ramp_track, opened) for _, _, opened in schedule.ramps()]
    lines = []
    for name, _, _, start in schedule.slots():
        lines.append(f"v{name} g{name} 0 pwl({_windows_pwl([(start, start + schedule.step)], '{vdd}')})")
        lines.append(f"r{name} g{name} {name} {SOURCE_OHM}")
    controls = "\n".join(lines)
    return f"""* Tabnix model: array steps, sampled value over the input, and hold feedthrough
.include {header}
.include {netlist}
.include {stdcells()}
.include {ROOT / 'spice' / 'cmp_logic.spice'}
.include {ROOT / 'spice' / 'tabnix_analog.spice'}

vvdd vdd 0 {{vdd}}
vvrefsrc vrefsrc 0 {{vref}}
rref vrefsrc vref 10

* comparator idle in reset
vclk clk 0 0
vcen cen 0 0

* inputs through the source impedance
vinp srcp 0 pwl({_pwl(vinp)})
vinn srcn 0 pwl({_pwl(vinn)})
rinp srcp inp {SOURCE_OHM}
rinn srcn inn {SOURCE_OHM}

* sampling windows
vsmp smpsrc 0 pwl({_windows_pwl(windows, '{vdd}')})
rsmp smpsrc smp {SOURCE_OHM}

* one half pair stepped at a time
{controls}

xanalog inp inn clk smp cen sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0 cmp vref vdd 0 tabnix_analog

* 1 Tohm from each node to ground, as in the dac_weights deck: the ss_cold run needs it
.option method=gear reltol=1e-4 rshunt=1e12
.save v(xanalog.topp) v(xanalog.topn) v(inp) v(inn)
.control
set wr_singlescale
tran 0.1n {schedule.stop:.4e} 0 2n uic
wrdata model_array.dat v(xanalog.topp) v(xanalog.topn) v(inp) v(inn)
.endc
.end
"""


@dataclass
class ArrayFigures:
    """What the array deck gives the model (V, s)."""
    step_p: list  # by bit 0..8, the fall of the plate difference a P move gives
    step_n: list  # by bit 0..8, the rise an N move gives
    levels: list  # input differences of the ramped samples
    held: list  # held plate difference, the mean of rising and falling approach
    lag: list  # track lag (s): held difference between falling and rising, over twice the slope
    feedthrough: float  # change of the held difference over the input's change in hold


def read_array(time, plate, schedule=ArraySchedule()):
    """Figures from the plate difference of the array deck.

    Each step is read 0.5 ns before its line rises and 0.5 ns before it falls;
    a P step must lower the plate difference and an N step raise it.
    """
    def at(when):
        if when < time[0] or when > time[-1]:
            raise ValueError(f"{when * 1e9:.1f} ns lies outside the record")
        return float(np.interp(when, time, plate))

    step_p, step_n = [0.0] * 9, [0.0] * 9
    for _, direction, bit, start in schedule.slots():
        change = at(start + schedule.step - 0.5e-9) - at(start - 0.5e-9)
        if direction == "p":
            if not change < 0:
                raise ValueError(f"the P step of bit {bit} moved {change * 1e3:+.4f} mV, the wrong way")
            step_p[bit] = -change
        else:
            if not change > 0:
                raise ValueError(f"the N step of bit {bit} moved {change * 1e3:+.4f} mV, the wrong way")
            step_n[bit] = change
    samples = {}
    for level, sign, opened in schedule.ramps():
        samples[(level, sign)] = at(opened + schedule.read_after_open)
    held, lag = [], []
    for level in schedule.levels:
        rising, falling = samples[(level, 1)], samples[(level, -1)]
        held.append((rising + falling) / 2)
        lag.append((falling - rising) / (2 * schedule.slope))
    before = at(schedule.feed_step_at - 1e-9)
    after = at(schedule.feed_step_at + schedule.feed_read)
    swing = schedule.feed_to - schedule.levels[-1]
    return ArrayFigures(step_p, step_n, list(schedule.levels), held, lag, (after - before) / swing)


def _comparator_head(title, header, netlist, reltol):
    """Title, includes, tolerance, supply and the conversion clock (first rise at one period)
    through the source resistance and the kit buffer that clocks the comparator's logic."""
    return f"""* Tabnix model: {title}
.include {header}
.include {netlist}
.include {stdcells()}
.include {ROOT / 'spice' / 'cmp_logic.spice'}

.option reltol={reltol}
vdd vdd 0 {{vdd}}
vclk clksrc 0 pulse(0 {{vdd}} {PERIOD:.6e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rclk clksrc clkin {SOURCE_OHM}
xclk clkb clkin vdd 0 sg13g2_buf_2
"""


# --- kickback residue over overdrive -----------------------------------------------------------

# both signs at 1 mV, 30 mV and 0.6 V, from the last decisions' millivolts to the first ones'
# hundreds of millivolts; the model interpolates in log|od| between them
KICK_OVERDRIVES = (0.001, -0.001, 0.03, -0.03, 0.6, -0.6)
KICK_SLOT_CLOCKS = 5


def kickback_deck(header, netlist, overdrives=KICK_OVERDRIVES):
    """The comparator on floating plates sampled by both switches: one decision a slot.

    Slot j (of five clocks, after one slot that charges the boot capacitors)
    tracks for three clocks from a clock fall, holds, decides at the next rise and
    has no decision at the rise after, just before which the residue is read.
    """
    period = PERIOD
    slots = len(overdrives) + 1
    first = 5 * period  # the first slot's track starts at the fall of clock 4.5
    tracks = [(first + j * KICK_SLOT_CLOCKS * period - period / 2,
               first + j * KICK_SLOT_CLOCKS * period + 2.5 * period) for j in range(slots)]
    decides = [(opened + 0.5 * period - period / 2, opened + period) for _, opened in tracks]
    diff = [(0.0, overdrives[0])]
    for j, level in enumerate((overdrives[0],) + tuple(overdrives)):
        start = tracks[j][0]
        diff += [(start + 1e-9, diff[-1][1]), (start + 1.1e-9, level)]
    vinp = [(t, VCM + v / 2) for t, v in diff]
    vinn = [(t, VCM - v / 2) for t, v in diff]
    stop = tracks[-1][1] + 2 * period
    # tight reltol: the default tolerates 0.6 mV of error on a floating plate
    head = _comparator_head("kickback residue of one decision at each overdrive", header, netlist, "1e-5")
    return head + f"""vref vref 0 {{vref}}

* track windows and one decision window a slot
vsmp smpsrc 0 pwl({_windows_pwl(tracks, '{vdd}')})
rsmp smpsrc smp {SOURCE_OHM}
xsmp1 smpa smp vdd 0 sg13g2_buf_2
xsmp2 smpb smpa vdd 0 sg13g2_buf_8
vcen censrc 0 pwl({_windows_pwl(decides[1:], '{vdd}')})
rcen censrc cen {SOURCE_OHM}

* inputs step as each slot starts tracking
vinp srcp 0 pwl({_pwl(vinp)})
vinn srcn 0 pwl({_pwl(vinn)})
rinp srcp vinp {SOURCE_OHM}
rinn srcn vinn {SOURCE_OHM}

xbootp vinp topp vinn smpb vdd 0 bootstrap
xbootn vinn topn vinp smpb vdd 0 bootstrap
.include {ROOT / 'spice' / 'bootstrap_wells.spice'}
xdacp topp vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
xdacn topn vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 vref 0 cdac
xcmp topp topn clkc outp outn vdd 0 comparator
xlogic outp outn clkb cen clkc cmp valid vdd 0 cmp_logic

.control
set wr_singlescale
save v(topp) v(topn) v(outp) v(outn) v(clkc)
tran 100p {stop:.5e} 0 1n uic
wrdata model_kickback.dat v(topp) v(topn) v(outp) v(outn) v(clkc)
.endc
.end
"""


# --- comparator trip points ----------------------------------------------------------------------

TRIP_CLOCKS = 24


def trip_deck(header, netlist, centre, span, clocks=TRIP_CLOCKS):
    """The comparator with its logic, inputs driven through the source resistance.

    The plates' own memory is the kickback residue, which the model adds apart;
    here the inputs are driven, so the trip shift is the comparator's alone.

    The differential input climbs in clocks equal steps from centre - span/2 to
    centre + span/2, one step a clock while clk is low, then comes down the same
    steps: a decision at every rise. Climbing, the trip is met after a held 0;
    coming down, after a held 1.
    """
    period = PERIOD
    levels = [centre - span / 2 + span * k / (clocks - 1) for k in range(clocks)]
    levels = levels + levels[::-1]
    diff = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        change = (k + 1.5) * period  # a clock fall, before rise k + 2
        diff += [(change, diff[-1][1]), (change + EDGE, level)]
    vinp = [(t, VCM + v / 2) for t, v in diff]
    vinn = [(t, VCM - v / 2) for t, v in diff]
    stop = (len(levels) + 2.5) * period
    head = _comparator_head("comparator trip point climbing and coming down", header, netlist, "1e-4")
    return head + f"""vcen cen 0 {{vdd}}
vinp srcp 0 pwl({_pwl(vinp)})
vinn srcn 0 pwl({_pwl(vinn)})
rinp srcp inp {SOURCE_OHM}
rinn srcn inn {SOURCE_OHM}
xcmp inp inn clkc outp outn vdd 0 comparator
xlogic outp outn clkb cen clkc cmp valid vdd 0 cmp_logic
.ic v(cmp)=0 v(xlogic.cmpb)={{vdd}}

.control
set wr_singlescale
save v(inp) v(inn) v(clkc) v(cmp)
tran 100p {stop:.5e} 0 1n uic
wrdata model_trip.dat v(inp) v(inn) v(clkc) v(cmp)
.endc
.end
"""


def read_trips(time, waves, vdd, clocks=TRIP_CLOCKS):
    """Trip points after a held 0 (climbing) and a held 1 (coming down), in V.

    The decision of each rise is cmp 0.45 T later; the input is read 0.2 ns
    before the rise. Each trip is the mean of the inputs on either side of the
    one change of decision in its half; no change, or more than one, fails.
    """
    rises = crossings(time, waves["clkc"], vdd / 2)
    if len(rises) < 2 * clocks:
        raise ValueError(f"{len(rises)} decisions for {2 * clocks}")
    rises = rises[-2 * clocks:]
    inputs = np.interp(rises - 0.2e-9, time, waves["inp"] - waves["inn"])
    decided = np.interp(rises + 0.45 * PERIOD, time, waves["cmp"]) > vdd / 2
    found = []
    for half, rising in ((slice(0, clocks), True), (slice(clocks, 2 * clocks), False)):
        values, bits = inputs[half], decided[half]
        changes = np.nonzero(bits[1:] != bits[:-1])[0]
        if len(changes) != 1:
            raise ValueError(f"{len(changes)} changes of decision {'climbing' if rising else 'coming down'}")
        k = changes[0]
        if bits[k + 1] != rising:
            raise ValueError("the decision changes against the input")
        found.append((values[k] + values[k + 1]) / 2)
    return found[0], found[1]
