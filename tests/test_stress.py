"""Tests of the terminal-stress measurement."""

import numpy as np
import pytest

from tabnix.stress import (
    Device,
    Exemption,
    main,
    parse_exemption,
    parse_netlist,
    read_raw,
    worst_stress,
)

CELLS = """* cells
.subckt inner a b vdd vss
XM1 a b mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 mid b
+ vdd vdd sg13_lv_pmos w=2u l=0.13u
Xbuf b a vdd vss sg13g2_buf_1
XC1 mid vss cap_cmim w=2u l=2u
.ends
.subckt outer in out vdd vss
Xone in out vdd vss inner
Xtwo out in vdd vss inner params: w=1u
.ends
"""

DECK = """Mixer of a title that starts like an instance
Xtop n1 n2 supply 0 outer
V1 supply 0 1.2
.control
tran 1n 10n
.endc
.end
"""
NETLIST = DECK + CELLS

TIME = np.linspace(0.0, 10e-9, 101)


def ramp(start, stop):
    return np.linspace(start, stop, len(TIME))


def test_flattening_names_devices_and_nodes_as_ngspice():
    devices = {device.name: device for device in parse_netlist(NETLIST)}
    assert set(devices) == {"xtop.xone.xm1", "xtop.xone.xm2", "xtop.xtwo.xm1", "xtop.xtwo.xm2"}
    assert devices["xtop.xone.xm1"].nodes == ("n1", "n2", "xtop.xone.mid", "0")
    # ports map to the parent's nets, swapped in the second instance
    assert devices["xtop.xtwo.xm1"].nodes == ("n2", "n1", "xtop.xtwo.mid", "0")
    assert devices["xtop.xone.xm2"].nodes == ("xtop.xone.mid", "n2", "supply", "supply")
    assert devices["xtop.xone.xm2"].polarity == "p"


def test_undefined_subcircuit_fails():
    with pytest.raises(ValueError, match="not defined"):
        parse_netlist("t\nXa 1 2 mystery\n")
    with pytest.raises(ValueError, match="not defined"):
        parse_netlist(DECK)


def test_skipped_cell_leaves_no_device():
    assert parse_netlist("t\nXa 1 2 mystery\n", skip=("myst*",)) == []


@pytest.mark.parametrize("text", [
    "t\nXm 1 2 3 sg13_lv_nmos w=1u\n",
    "t\n.subckt a x y\nXm x y 0 0 sg13_lv_nmos\n",
    "t\n.ends\n",
    "t\n.subckt a x\nXb x a\n.ends\nXc 1 a\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        parse_netlist(text)


def test_known_worst_pair_and_time():
    device = Device("x1.xm2", "n", ("d", "g", "s", "0"))
    voltages = {
        "d": np.full_like(TIME, 0.2),
        "g": np.full_like(TIME, 0.5),
        "s": np.full_like(TIME, 0.1),
    }
    # drain dips to -0.75 V at 3 ns: d-g reaches 1.25 V there, d-b only 0.75 V
    voltages["d"][30] = -0.75
    worst = worst_stress([device], TIME, voltages)
    assert worst.volts == pytest.approx(1.25, abs=1e-12)
    assert worst.pair == "d-g"
    assert worst.device == "x1.xm2"
    assert worst.time_s == pytest.approx(3e-9)


@pytest.mark.parametrize("high_first", [True, False])
def test_larger_of_two_devices_wins_in_either_order(high_first):
    voltages = {"a": np.full_like(TIME, 1.1), "b": np.full_like(TIME, 1.2)}
    low = Device("low", "n", ("a", "0", "0", "0"))
    high = Device("high", "n", ("0", "b", "0", "0"))
    devices = [high, low] if high_first else [low, high]
    worst = worst_stress(devices, TIME, voltages)
    assert worst.device == "high"
    assert worst.pair == "d-g"
    assert worst.volts == pytest.approx(1.2)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_difference_counts_by_size_in_both_directions(sign):
    voltages = {"s": np.zeros_like(TIME), "g": sign * ramp(0.0, 1.3)}
    worst = worst_stress([Device("m", "n", ("s", "g", "s", "s"))], TIME, voltages)
    assert worst.volts == pytest.approx(1.3)
    assert worst.time_s == pytest.approx(TIME[-1])


def test_exemption_applies_only_while_the_channel_is_on():
    # gate 2.3 V over a 1.1 V source (on) early, then 1.6 V over a 1.55 V source (off)
    gate = np.where(TIME < 5e-9, 2.3, 1.6)
    source = np.where(TIME < 5e-9, 1.1, 1.55)
    voltages = {"g": gate, "s": source, "d": source}
    device = Device("xb.xm0", "n", ("d", "g", "s", "0"))
    exempt = [Exemption("*.xm0", "g-b", 0.1)]
    plain = worst_stress([device], TIME, voltages)
    assert plain.volts == pytest.approx(2.3)
    kept = worst_stress([device], TIME, voltages, exempt)
    assert kept.pair == "g-b"
    assert kept.volts == pytest.approx(1.6)
    assert kept.time_s >= 5e-9
    # another device or another pair is not exempt
    other = worst_stress([Device("xb.xm1", "n", ("d", "g", "s", "0"))], TIME, voltages, exempt)
    assert other.volts == pytest.approx(2.3)


def test_exemption_by_nets_picks_renamed_fingers_only():
    gate = np.where(TIME < 5e-9, 2.3, 0.0)
    voltages = {"xs.gate": gate, "in": np.full_like(TIME, 1.1), "out": np.full_like(TIME, 1.1),
                "xs.z": gate}
    fingers = [Device(f"xs.x{index}", "n", ("out", "xs.gate", "in", "0")) for index in (3, 7)]
    other = Device("xs.x9", "n", ("in", "xs.z", "in", "0"))
    exempt = [parse_exemption("g=xs.gate,b=0:g-b:on=0.1")]
    assert all(exemption.matches(finger) for finger in fingers for exemption in exempt)
    assert not exempt[0].matches(other)
    kept = worst_stress(fingers, TIME, voltages, exempt)
    assert kept.volts == pytest.approx(1.2)
    assert worst_stress([other], TIME, voltages, exempt).volts == pytest.approx(2.3)


def test_bad_terminal_condition_fails():
    for bad in ("x=xs.gate:g-b:on", "g=:g-b:on", "g=a,q=b:g-b:on"):
        with pytest.raises(ValueError):
            parse_exemption(bad)


def test_pmos_on_means_gate_below_the_higher_terminal():
    voltages = {"s": np.full_like(TIME, 1.2), "d": np.full_like(TIME, 1.3),
                "g": np.zeros_like(TIME), "b": np.full_like(TIME, 2.6)}
    device = Device("mp", "p", ("d", "g", "s", "b"))
    worst = worst_stress([device], TIME, voltages, [Exemption("mp", "g-b", 0.1)])
    assert worst.pair == "s-b"
    assert worst.volts == pytest.approx(1.4)


def test_exemption_text():
    assert parse_exemption("x*.xm0:b-g:on=0.2") == Exemption("x*.xm0", "g-b", 0.2)
    for bad in ("xm0:g-b", "xm0:g-g:on", "xm0:g-x:on", "xm0:g-b:off", ":g-b:on"):
        with pytest.raises(ValueError):
            parse_exemption(bad)


def test_missing_or_garbled_node_fails():
    device = Device("m", "n", ("d", "g", "s", "0"))
    with pytest.raises(ValueError, match="not in the record"):
        worst_stress([device], TIME, {"d": TIME, "g": TIME})
    with pytest.raises(ValueError, match="garbled"):
        worst_stress([device], TIME, {"d": TIME, "g": TIME, "s": TIME[:5]})
    bad = TIME.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError, match="garbled"):
        worst_stress([device], TIME, {"d": TIME, "g": TIME, "s": bad})
    with pytest.raises(ValueError):
        worst_stress([], TIME, {})


def raw_text(points=3, names=("v(xtop.xone.mid)", "v(n1)")):
    lines = ["Title: t", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point * 1e-9:.6e}")
        lines += [f"\t{0.5 * (index + 1) * point:.6e}" for index in range(len(names))]
    return "\n".join(lines) + "\n"


def test_rawfile_reads_names_and_values(tmp_path):
    path = tmp_path / "s.raw"
    path.write_text(raw_text())
    time, voltages = read_raw(str(path))
    assert list(time) == pytest.approx([0.0, 1e-9, 2e-9])
    assert list(voltages["xtop.xone.mid"]) == pytest.approx([0.0, 0.5, 1.0])
    assert list(voltages["n1"]) == pytest.approx([0.0, 1.0, 2.0])


@pytest.mark.parametrize("damage", ["truncate", "letters", "header", "binary"])
def test_garbled_rawfile_fails(tmp_path, damage):
    text = raw_text()
    if damage == "truncate":
        text = text[: len(text) // 2 + 40]
    elif damage == "letters":
        text = text.replace("5.000000e-01", "zz")
    elif damage == "header":
        text = text.replace("No. Points: 3", "No. Points: x")
    else:
        text = text.replace("Values:", "Binary:")
    path = tmp_path / "s.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_raw(str(path))


def test_command_prints_the_figure(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    names = ("v(n1)", "v(n2)", "v(supply)", "v(xtop.xone.mid)", "v(xtop.xtwo.mid)")
    (tmp_path / "stress.raw").write_text(raw_text(names=names))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--exempt", "xtop.xone.xm1:g-b:on"]) == 0
    printed = capsys.readouterr().out
    # at the last point n1 = 1.0, n2 = 2.0, supply = 3.0, mids 4.0 and 5.0: xtwo.xm1 s-b is 5.0
    assert "stress_v = 5.0000" in printed
    assert "xtop.xtwo.xm1 s-b" in printed


def test_command_fails_without_its_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(SystemExit) as raised:
        main([])
    assert "stress.raw" in str(raised.value.code)
    with pytest.raises(SystemExit) as raised:
        main(["--deck", "missing.sp"])
    assert "missing.sp" in str(raised.value.code)
    (tmp_path / "stress.raw").write_text(raw_text(names=("v(n1)",)))
    with pytest.raises(SystemExit) as raised:
        main([])
    assert "not in the record" in str(raised.value.code)
    with pytest.raises(SystemExit) as raised:
        main(["--exempt", "xnone.xm0:g-b:on"])
    assert "matches no device" in str(raised.value.code)
