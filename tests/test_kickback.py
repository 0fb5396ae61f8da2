"""Tests of the kickback residue measurement."""

import numpy as np
import pytest

from tabnix.kickback import VECTORS, decisions, main, worst_peak

PERIOD = 1e-6 / 28
VDD = 1.2
STEP = 5e-12


def record(events, length=None):
    """Waveforms with one decision per event (clock, parting delay, overdrive, kick, residue)."""
    end = length or (events[-1][0] + 1.5 * PERIOD)
    time = np.arange(0.0, end, STEP)
    plate = np.zeros_like(time)
    clkc = np.zeros_like(time)
    outp = np.full_like(time, VDD)
    outn = np.full_like(time, VDD)
    for clock, delay, overdrive, kick, residue in events:
        held = time >= clock - 2e-9
        plate[held] = overdrive
        parted = clock + delay
        # a kick that decays to a constant residue within a few ns
        after = time >= parted
        plate[after] += residue + (kick - residue) * np.exp(-(time[after] - parted) / 1e-9)
        high = (time >= clock) & (time < clock + PERIOD / 2)
        clkc[high] = VDD
        falling = high & (time >= parted - 0.2e-9)
        side = outn if overdrive > 0 else outp
        side[falling] = np.clip(VDD - (time[falling] - parted + 0.2e-9) * 3e9, 0, VDD)
    return time, {"topp": plate / 2, "topn": -plate / 2, "outp": outp, "outn": outn, "clkc": clkc}


def bump(time, waves, centre, height, side="topp"):
    """Raise one plate by a smooth excursion of the given height."""
    waves[side] += height * np.exp(-(((time - centre) / 0.2e-9) ** 2))


def run_main(tmp_path, capsys, time, waves):
    """Write a wrdata file, run the post-processor and return its figures and table."""
    path = tmp_path / "kickback.dat"
    columns = []
    for name in VECTORS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))
    table = tmp_path / "table.csv"
    assert main([str(path), "--vdd", str(VDD), "--table", str(table)]) == 0
    printed = dict(
        line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
    )
    return {name: float(value) for name, value in printed.items()}, table.read_text()


def test_known_residue():
    time, waves = record([(10e-9, 1.5e-9, 5e-3, 2.6e-3, 0.3e-3)])
    (found,) = decisions(time, waves, PERIOD, VDD)
    assert found.overdrive_mv == pytest.approx(5.0, abs=1e-3)
    assert found.residual_mv == pytest.approx(0.3, abs=0.01)
    assert found.residual_next_mv == pytest.approx(0.3, abs=0.01)
    # the decision instant is where the outputs are 50 % apart, not the clock edge
    assert found.parted_s - found.clock_s == pytest.approx(1.5e-9, abs=0.05e-9)


def test_negative_residue_counts_by_size():
    time, waves = record([(10e-9, 1.5e-9, -0.3, -2.6e-3, -0.45e-3)])
    (found,) = decisions(time, waves, PERIOD, VDD)
    assert found.overdrive_mv == pytest.approx(-300.0, abs=1e-3)
    assert found.residual_mv == pytest.approx(0.45, abs=0.01)


def test_reading_at_half_period_after_parting_not_at_clock_fall():
    # a slow kick still 1 mV high at the clock's fall must not be read there
    time, waves = record([(10e-9, 6e-9, 5e-3, 20e-3, 0.1e-3)])
    (found,) = decisions(time, waves, PERIOD, VDD)
    assert found.residual_mv == pytest.approx(0.1, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(tmp_path, capsys, order):
    events = [(10e-9, 1.5e-9, 0.01, 2e-3, 0.2e-3), (60e-9, 1.5e-9, -0.6, -3e-3, -0.5e-3)]
    events = [(clock, *rest) for clock, (_, *rest) in zip((10e-9, 60e-9), events[::order])]
    time, waves = record(events)
    path = tmp_path / "kickback.dat"
    columns = []
    for name in VECTORS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))
    assert main([str(path), "--vdd", str(VDD), "--table", str(tmp_path / "table.csv")]) == 0
    printed = dict(
        line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
    )
    assert float(printed["residual_mv"]) == pytest.approx(0.5, abs=0.02)
    assert float(printed["worst_overdrive_mv"]) == pytest.approx(-600.0, abs=0.1)


def test_a_decision_that_never_parts_fails():
    time, waves = record([(10e-9, 1.5e-9, 5e-3, 2.6e-3, 0.3e-3)])
    waves["outp"][:] = VDD
    waves["outn"][:] = VDD
    with pytest.raises(ValueError, match="never part"):
        decisions(time, waves, PERIOD, VDD)


def test_a_record_cut_short_fails():
    time, waves = record([(10e-9, 1.5e-9, 5e-3, 2.6e-3, 0.3e-3)], length=30e-9)
    with pytest.raises(ValueError, match="cut off"):
        decisions(time, waves, PERIOD, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        main([str(tmp_path / "absent.dat"), "--vdd", "1.2"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n1e-9 oops 3\n")
    with pytest.raises(ValueError):
        main([str(garbled), "--vdd", "1.2"])
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError, match="columns"):
        main([str(short), "--vdd", "1.2"])


def test_known_peak_on_one_plate(tmp_path, capsys):
    # no kick at parting; a 0.3 mV bump on topp alone 0.9 ns after clkc
    time, waves = record([(10e-9, 1.5e-9, 1e-3, 0.0, 0.0)])
    bump(time, waves, 10.9e-9, 0.3e-3)
    (found,) = decisions(time, waves, PERIOD, VDD)
    # the differential excursion, from the plate just before clkc, not the plate itself
    assert found.peak_mv == pytest.approx(0.3, abs=0.003)
    printed, table = run_main(tmp_path, capsys, time, waves)
    assert printed["peak_mv"] == pytest.approx(0.3, abs=0.003)
    header, row = table.splitlines()
    assert header.split(",")[-1] == "peak_mv"
    assert float(row.split(",")[-1]) == pytest.approx(0.3, abs=0.003)


def test_peak_keeps_its_sign_on_the_other_plate():
    # the same bump on topn moves the difference the other way
    time, waves = record([(10e-9, 1.5e-9, -1e-3, 0.0, 0.0)])
    bump(time, waves, 10.9e-9, 0.3e-3, side="topn")
    (found,) = decisions(time, waves, PERIOD, VDD)
    assert found.peak_mv == pytest.approx(-0.3, abs=0.003)
    assert abs(worst_peak([found]).peak_mv) == pytest.approx(0.3, abs=0.003)


def test_peak_from_a_kick_at_parting():
    # the kick of record() is split over both plates and decays after parting
    time, waves = record([(10e-9, 1.5e-9, 10e-3, -0.42e-3, 0.01e-3)])
    (found,) = decisions(time, waves, PERIOD, VDD)
    assert found.peak_mv == pytest.approx(-0.42, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_peak_in_either_order(tmp_path, capsys, order):
    peaks = [0.12e-3, -0.47e-3][::order]
    overdrives = [1e-3, -10e-3][::order]
    time, waves = record([(10e-9, 1.5e-9, overdrives[0], 0, 0), (60e-9, 1.5e-9, overdrives[1], 0, 0)])
    bump(time, waves, 10.8e-9, peaks[0])
    bump(time, waves, 60.8e-9, peaks[1])
    printed, _ = run_main(tmp_path, capsys, time, waves)
    assert printed["peak_mv"] == pytest.approx(0.47, abs=0.005)
    assert printed["peak_overdrive_mv"] == pytest.approx(-10.0, abs=0.01)


def test_only_small_overdrives_and_the_window_count(tmp_path, capsys):
    events = [(10e-9, 1.5e-9, 1e-3, 0, 0), (60e-9, 1.5e-9, 0.1, 0, 0)]
    time, waves = record(events)
    bump(time, waves, 10.8e-9, 0.2e-3)
    # larger, but at 100 mV overdrive
    bump(time, waves, 60.8e-9, 5e-3)
    # larger, but 4 ns after the small decision's clkc
    bump(time, waves, 14e-9, 0.8e-3)
    printed, table = run_main(tmp_path, capsys, time, waves)
    assert printed["peak_mv"] == pytest.approx(0.2, abs=0.003)
    # the table keeps every decision's peak
    rows = [line.split(",") for line in table.splitlines()[1:]]
    assert float(rows[1][-1]) == pytest.approx(5.0, abs=0.01)


def test_no_small_overdrive_fails(tmp_path):
    time, waves = record([(10e-9, 1.5e-9, 0.1, 2e-3, 0.1e-3)])
    with pytest.raises(ValueError, match="no decision"):
        worst_peak(decisions(time, waves, PERIOD, VDD))
    path = tmp_path / "kickback.dat"
    columns = []
    for name in VECTORS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(ValueError, match="no decision"):
        main([str(path), "--vdd", str(VDD), "--table", str(tmp_path / "table.csv")])
