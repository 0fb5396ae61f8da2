"""Tests of the comparator noise estimate."""

import math

import numpy as np
import pytest

from tabnix.noise import check_log, estimate, integrate, main

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GAMMA = 0.9
GM = 1.3e-3
T_INT = 110e-12
FREQUENCY = np.logspace(3, 11, 161)


def white(level, count=len(FREQUENCY)):
    return FREQUENCY, np.full(count, level)


def pair_case(latch_noise=0.0, latch_gain=1e-3):
    """Both input devices white at 4kT*gamma*gm each, the differential gain gm"""
    integration = (white(math.sqrt(2 * 4 * BOLTZMANN * KELVIN * GAMMA * GM)), white(GM))
    latch = (white(latch_noise), white(latch_gain))
    return integration, latch


def expected():
    return math.sqrt(4 * BOLTZMANN * KELVIN * GAMMA / (GM * T_INT))


def test_pair_matches_4kt_gamma_over_gm_t():
    print("checking the estimate against 4kT*gamma/(gm*T_int)")
    vn, vn_latch = estimate(*pair_case(), T_INT, 4.0)
    assert vn == pytest.approx(expected(), rel=1e-3)
    assert vn_latch < 1e-12


def test_half_the_time_is_not_the_same():
    print("checking that T_int enters as 1/T, not 1/(2T) twice")
    vn, _ = estimate(*pair_case(), 2 * T_INT, 4.0)
    assert vn**2 == pytest.approx(expected() ** 2 / 2, rel=1e-3)


def test_latch_divided_by_a0_squared():
    print("checking the latch part against its density over a0^2")
    density, gain, a0 = 20e-12, 0.5e-3, 4.0
    _, vn_latch = estimate(*pair_case(density, gain), T_INT, a0)
    band = 1 / (2 * T_INT) - FREQUENCY[0]
    assert vn_latch == pytest.approx(math.sqrt((density / gain) ** 2 * band) / a0, rel=1e-3)
    _, vn_twice = estimate(*pair_case(density, gain), T_INT, 2 * a0)
    assert vn_twice == pytest.approx(vn_latch / 2, rel=1e-6)


def test_integral_of_one_over_f():
    print("checking the band integral of a 1/f density")
    frequency = np.logspace(3, 9, 601)
    assert integrate(frequency, 1e3 / frequency, 1e6) == pytest.approx(1e3 * math.log(1e3), rel=1e-3)


def test_band_outside_the_sweep_fails():
    print("checking that a band past the sweep fails")
    with pytest.raises(ValueError, match="band"):
        estimate(*pair_case(), 1e-12, 4.0)


def test_fallback_operating_point_fails():
    print("checking the log checks")
    check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(ValueError):
        check_log("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(ValueError):
        check_log("Error: The operating point could not be simulated successfully.\n")


def write_run(folder, log="Note: Dynamic gmin stepping completed\n", clkc=1.2, garble=None, drop=None):
    """A run folder as the deck leaves it"""
    integration, latch = pair_case(20e-12, 0.5e-3)
    files = {
        "noise_int.dat": integration[0], "noise_int_gain.dat": integration[1],
        "noise_latch.dat": latch[0], "noise_latch_gain.dat": latch[1],
    }
    for name, (frequency, values) in files.items():
        np.savetxt(folder / name, np.column_stack([frequency, values]))
    (folder / "noise_levels.csv").write_text(
        "t_int_s,a0,t_mid_s,dcm_mid_v,ocm_mid_v,dcm_on_v,ocm_on_v\n"
        f"{T_INT},4.0,5.3e-9,0.88,1.22,0.53,1.14\n")
    (folder / "noise_ops.csv").write_text(
        f"point,clkc_v,cs_v,supply_v\nmid,{clkc},0.06,1.2\non,{clkc},0.06,1.2\n")
    (folder / "run.log").write_text(log)
    if garble:
        path = folder / garble
        path.write_text(path.read_text().replace("e", "x", 3))
    if drop:
        (folder / drop).unlink()


def test_main_prints_the_estimate(tmp_path, monkeypatch, capsys):
    print("checking a whole run folder")
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    band = 1 / (2 * T_INT) - FREQUENCY[0]
    latch = math.sqrt((20e-12 / 0.5e-3) ** 2 * band) / 4.0
    assert float(figures["vn_rms_mv"]) == pytest.approx(math.hypot(expected(), latch) * 1e3, rel=1e-3)
    assert float(figures["t_int_ps"]) == pytest.approx(110, abs=0.01)


@pytest.mark.parametrize("case", [
    {"log": "Note: Transient op started\nNote: Transient op finished successfully\n"},
    {"clkc": 0.1},
    {"garble": "noise_int.dat"},
    {"garble": "noise_levels.csv"},
    {"drop": "noise_latch_gain.dat"},
    {"drop": "run.log"},
])
def test_bad_runs_fail(tmp_path, monkeypatch, case):
    print(f"checking that a bad run fails: {case}")
    write_run(tmp_path, **case)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        main([])
