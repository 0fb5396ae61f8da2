"""Eight DC levels converted on transistors."""

import argparse
import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from tabnix import model, stress
from tabnix.levels import fit_levels
from tabnix.waves import crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PERIOD_S = 1 / 28e6
CLOCKS = 14
FIRST_RISE_S = 20e-9
EDGE_S = 100e-12
VCM = 0.6
FULL_SCALE_V = 1.0
LSB_V = 2 * FULL_SCALE_V / 1024
LEVELS = [share / 8 for share in (-7, -5, -3, -1, 1, 3, 5, 7)]
OVER_RANGE = 1.02
TAIL_S = 25e-9
SAMPLE_AFTER_VALID_S = 5e-9
SOURCE_OHM = 100
REFERENCE_OHM = 10
STEP_S = 0.1e-9
# largest time step where the waves are quiet; the edges still take steps of a few ps
MAX_STEP_S = 0.5e-9
WAIT_MINUTES = 25
# the switch's gate to bulk is exempt from the stress limit while its channel is on
EXEMPT = ("g=xanalog.xbootp.gate,b=0:g-b:on=0.1", "g=xanalog.xbootn.gate,b=0:g-b:on=0.1")

# d_cosim output vector, outputs[30] first
OUTPUTS = (
    ["dvalid"]
    + [f"dout{bit}" for bit in range(9, -1, -1)]
    + [f"sn{bit}" for bit in range(8, -1, -1)]
    + [f"sp{bit}" for bit in range(8, -1, -1)]
    + ["cen", "smp"]
)
WAVES = (
    ["clk", "clkc", "smp", "dvalid"]
    + [f"dout{bit}" for bit in range(9, -1, -1)]
    + ["inp", "inn", "topp", "topn", "gatep", "gaten", "ivdd", "ivref"]
)
PROBES = {
    "clk": "v(clk)",
    "clkc": "v(xanalog.clkc)",
    "topp": "v(xanalog.topp)",
    "topn": "v(xanalog.topn)",
    "gatep": "v(xanalog.xbootp.gate)",
    "gaten": "v(xanalog.xbootn.gate)",
    "ivdd": "i(vvdd)",
    "ivref": "i(vvref)",
}


def rise_time(index):
    """Time of the conversion clock's rise number index (0 = first)."""
    return FIRST_RISE_S + index * PERIOD_S


def conversions():
    """Differential input of each conversion, as a share of full scale.

    The first conversion after power-up repeats the first level and is judged
    against it. The last one lies beyond full scale: its code must saturate, and
    the track after it, which opens onto plates far from the input, kicks the
    bottom plates hardest.
    """
    return [LEVELS[0]] + LEVELS + [OVER_RANGE]


def input_pwl(sign):
    """PWL points of one input: each level set just after its track window opens.

    After the over-range conversion the next track opens onto the first level,
    the largest step the plates take.
    """
    points = []
    for index, level in enumerate(conversions() + [LEVELS[0]]):
        value = VCM + sign * level * FULL_SCALE_V / 2
        if index == 0:
            points.append((0.0, value))
            continue
        start = rise_time(CLOCKS * index) + PERIOD_S / 2 + 1e-9
        points.append((start, points[-1][1]))
        points.append((start + 1e-9, value))
    return " ".join(f"{when:.4e} {value:.6f}" for when, value in points)


def stop_time():
    """End of the transient: the next track has taken the step back from over-range."""
    return rise_time(CLOCKS * len(conversions())) + PERIOD_S / 2 + TAIL_S


def deck(header, netlist, cosim, stdcells, logic, nodes=()):
    """The convert deck; nodes are saved as well, for the stress check."""
    names = " ".join(OUTPUTS)
    probes = " ".join([PROBES.get(name, f"v({name})") for name in WAVES] + [f"v({node})" for node in nodes])
    saves = probes
    return f"""* Tabnix convert: a first conversion, eight DC levels and one beyond full scale
.include {header}
.include {netlist}
.include {stdcells}
.include {logic}
.include {ROOT / 'spice' / 'tabnix_analog.spice'}

* Power up from zero: the operating point of the floating plates with the
* latches does not converge, so the run starts from uic with ramped supplies.
vvdd vdd 0 pwl(0 0 2n {{vdd}})
vvref vrefsrc 0 pwl(0 0 2n {{vref}})

* the reference through its source impedance
rref vrefsrc vref {REFERENCE_OHM}

* inputs through the source impedance
vinp inpsrc 0 pwl({input_pwl(+1)})
vinn innsrc 0 pwl({input_pwl(-1)})
rinp inpsrc inp {SOURCE_OHM}
rinn innsrc inn {SOURCE_OHM}

* clock and power-on reset
vclk clksrc 0 pulse(0 {{vdd}} {FIRST_RISE_S - EDGE_S / 2:.4e} {EDGE_S:.1e} {EDGE_S:.1e} {PERIOD_S / 2 - EDGE_S:.5e} {PERIOD_S:.5e})
rclk clksrc clk {SOURCE_OHM}
* rst_n follows the supply up, then falls: d_cosim runs the logic by events,
* so a reset held low from time zero never reaches the flops.
vrst rst 0 pwl(0 0 2n {{vdd}} 3n {{vdd}} 3.1n 0 5n 0 5.1n {{vdd}})

* control logic in d_cosim
abridge [cmp rst clk] [cmp_d rst_d clk_d] inbridge
.model inbridge adc_bridge in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=10p fall_delay=10p
acontrol [cmp_d rst_d clk_d] [{' '.join(name + '_d' for name in OUTPUTS)}] null control
.model control d_cosim simulation="{cosim}" delay=200p
aoutputs [{' '.join(name + '_d' for name in OUTPUTS)}] [{names}] outbridge
.model outbridge dac_bridge out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p

* converter
xanalog inp inn clk smp cen
+ sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ cmp vref vdd 0 tabnix_analog

.option method=gear reltol=1e-4
.save {saves}
.tran {STEP_S:.1e} {stop_time():.5e} 0 {MAX_STEP_S:.1e} uic

.control
set wr_singlescale
run
wrdata convert.dat {probes}
.endc
.end
"""


def codes_at_valid(time, waves, vdd):
    """Codes read from dout a fixed delay after each dvalid rise."""
    rises = crossings(time, waves["dvalid"], vdd / 2)
    codes = []
    for rise in rises:
        when = rise + SAMPLE_AFTER_VALID_S
        if when > time[-1]:
            raise ValueError(f"the result at {rise * 1e9:.1f} ns is cut off by the record")
        code = 0
        for bit in range(10):
            level = np.interp(when, time, waves[f"dout{bit}"])
            if abs(level - vdd / 2) < 0.3 * vdd:
                raise ValueError(f"dout{bit} is at {level:.3f} V at {when * 1e9:.1f} ns")
            code |= int(level > vdd / 2) << bit
        codes.append(code)
    return rises, codes


def hold_margins(time, waves, vdd):
    """Time from each switch's gate turning off to the first clkc of the conversion.

    A gate counts as off once it has fallen below both of its switch's channel
    terminals (input and plate). The margin is taken for every conversion and
    both switches.
    """
    clocks = crossings(time, waves["clkc"], vdd / 2)
    opens = crossings(time, waves["smp"], vdd / 2, rising=False)
    if len(opens) == 0:
        raise ValueError("smp never falls")
    margins = []
    for opened in opens:
        later = clocks[clocks > opened]
        if len(later) == 0:
            continue
        first = later[0]
        for gate, source, plate in (("gatep", "inp", "topp"), ("gaten", "inn", "topn")):
            overdrive = waves[gate] - np.maximum(waves[source], waves[plate])
            offs = crossings(time, overdrive, 0.0, rising=False)
            offs = offs[(offs > opened - PERIOD_S / 2) & (offs < first)]
            if len(offs) == 0:
                raise ValueError(f"the {gate} switch is still on at clkc {first * 1e9:.1f} ns")
            margins.append(first - offs[-1])
    if not margins:
        raise ValueError("no decision follows any sampling")
    return margins


def average_power(time, currents, voltages, start, stop):
    """Mean power drawn from the supplies between start and stop.

    ngspice's source current flows into the positive node, so drawn power is
    the negative of voltage times current.
    """
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError("the power window lies outside the record")
    window = (time >= start) & (time <= stop)
    edges = np.concatenate(([start], time[window], [stop]))
    total = 0.0
    for current, voltage in zip(currents, voltages):
        samples = np.interp(edges, time, current)
        energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(edges))
        total += -voltage * energy
    return total / (stop - start)


def devices_of(deck_text, included):
    """Every project device inside the analog top, as the stress check sees it."""
    text = deck_text + "\n" + "\n".join(Path(path).read_text() for path in included)
    devices = stress.under(stress.parse_netlist(text), ["xanalog"])
    if not devices:
        raise ValueError("no device found inside xanalog")
    return devices


def split_codes(codes):
    """The first conversion's code, the eight levels' codes and the over-range code."""
    expected = len(conversions())
    if len(codes) != expected:
        raise ValueError(f"{len(codes)} results for {expected} conversions")
    return codes[0], list(codes[1:-1]), codes[-1]


def measure(time, waves, vdd, vref):
    """Figures of one convert run."""
    rises, codes = codes_at_valid(time, waves, vdd)
    first, codes, over = split_codes(codes)
    fit = fit_levels([level * FULL_SCALE_V for level in LEVELS], codes, LSB_V)
    start = rise_time(CLOCKS)
    stop = start + CLOCKS * len(LEVELS) * PERIOD_S
    power = average_power(time, [waves["ivdd"], waves["ivref"]], [vdd, vref], start, stop)
    return {
        "codes": codes,
        "first_code": first,
        "first_diff_lsb": abs(first - codes[0]),
        "over_code": over,
        "fit": fit,
        "power_uw": power * 1e6,
        "hold_margin_ns": min(hold_margins(time, waves, vdd)) * 1e9,
    }


def run(folder, header, netlist, cosim, vdd, vref, logic):
    """Write the deck, simulate it and return the figures."""
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for path in (header, netlist, cosim, stdcells, logic):
        if not Path(path).is_file():
            raise FileNotFoundError(path)
    model.spiceinit(folder)
    analog = ROOT / "spice" / "tabnix_analog.spice"
    devices = devices_of(deck(header, netlist, cosim, stdcells, logic), [netlist, analog, logic])
    nodes = sorted({node for device in devices for node in device.nodes if node != stress.GROUND})
    (folder / "convert.sp").write_text(deck(header, netlist, cosim, stdcells, logic, nodes))
    data = folder / "convert.dat"
    data.unlink(missing_ok=True)

    print(f"convert: simulating {stop_time() * 1e6:.2f} us in ngspice ({folder / 'convert.log'})",
          file=sys.stderr, flush=True)
    began = clock.monotonic()
    with open(folder / "convert.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "convert.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        # report once a minute, for at most the bench's 25 minutes
        for minute in range(1, WAIT_MINUTES + 1):
            try:
                process.wait(timeout=60)
                break
            except subprocess.TimeoutExpired:
                print(f"convert: ngspice still running, {minute} min", file=sys.stderr, flush=True)
        else:
            process.kill()
            process.wait()
            raise RuntimeError(f"ngspice did not end within {WAIT_MINUTES} minutes")
    text = (folder / "convert.log").read_text(errors="replace")
    if process.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        raise RuntimeError(f"ngspice failed (exit {process.returncode}); see {folder / 'convert.log'}")
    print(f"convert: simulated in {clock.monotonic() - began:.0f} s", file=sys.stderr, flush=True)

    time, waves = read_wrdata(data, WAVES + [f"node:{node}" for node in nodes])
    figures = measure(time, waves, vdd, vref)
    voltages = {node: waves[f"node:{node}"] for node in nodes}
    exemptions = [stress.parse_exemption(item) for item in EXEMPT]
    for exemption in exemptions:
        if not any(exemption.matches(device) for device in devices):
            raise ValueError(f"exemption {exemption.pattern} matches no device")
    worst = stress.worst_stress(devices, time, voltages, exemptions)
    print(f"convert: worst stress {worst.volts:.3f} V on {worst.device} {worst.pair} at "
          f"{worst.time_s * 1e9:.2f} ns, {len(devices)} devices", file=sys.stderr)
    figures["stress_v"] = worst.volts
    return figures


def model_codes(folder, header, netlist, vref):
    """The model's codes for the eight levels at the same corner, noise and mismatch off.

    Its arrays and sampling come from the model's array deck in a folder of its own;
    the comparator's offset, trip shift, kickback residue and the bits' trip shifts are
    left at zero (at the nominal corners the decision, kickback and trip_shift benches put
    each near or under 0.1 mV, 0.05 LSB), which saves the trip_shift deck's 3 minutes here.
    """
    where = Path(folder) / "model"
    arrays = model.measure_arrays(where, header, netlist)
    h, lag0, lag2 = model.fit_sampling(arrays.levels, arrays.held, arrays.lag)
    parameters = model.Parameters(step_p=arrays.step_p, step_n=arrays.step_n, h=h, lag0=lag0, lag2=lag2,
                                  feedthrough=arrays.feedthrough)
    return model.dc_codes(where, parameters, [level * FULL_SCALE_V for level in LEVELS])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cosim", default=str(ROOT / "build/cosim/sar_ctrl_cosim.so"))
    parser.add_argument("--logic", default=str(ROOT / "spice/cmp_logic.spice"))
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    figures = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(args.cosim).resolve(), vdd, vref, Path(args.logic).resolve())

    # the model's codes at the same corner with mismatch off: a mismatch sample's run has none
    header = os.environ["SIGNOFF_HEADER"]
    if "_mismatch" in Path(header).read_text():
        print("convert: a mismatch sample, so no model comparison (the model runs with mismatch off)",
              file=sys.stderr)
        modelled = [None] * len(LEVELS)
    else:
        modelled = model_codes(folder, header, os.environ["SIGNOFF_NETLIST"], vref)
    with open(folder / "convert_codes.csv", "w") as table:
        table.write("level_fs,input_v,code,error_lsb,model_code\n")
        for level, code, error, other in zip(LEVELS, figures["codes"], figures["fit"].errors_lsb, modelled):
            table.write(f"{level:.4f},{level * FULL_SCALE_V:.5f},{code},{error:.3f},{'' if other is None else other}\n")
    fit = figures["fit"]
    print(f"line_err_lsb = {fit.line_err_lsb:.3f}")
    print(f"gain = {fit.gain:.5f}")
    print(f"offset_lsb = {fit.offset_lsb:.3f}")
    for index, code in enumerate(figures["codes"]):
        print(f"code{index} = {code}")
    print(f"first_code = {figures['first_code']}")
    print(f"first_diff_lsb = {figures['first_diff_lsb']}")
    print(f"over_code = {figures['over_code']}")
    print(f"power_uw = {figures['power_uw']:.2f}")
    print(f"hold_margin_ns = {figures['hold_margin_ns']:.3f}")
    print(f"stress_v = {figures['stress_v']:.3f}")
    if modelled[0] is not None:
        for index, code in enumerate(modelled):
            print(f"model_code{index} = {code}")
        print(f"model_diff_lsb = {max(abs(a - b) for a, b in zip(figures['codes'], modelled))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
