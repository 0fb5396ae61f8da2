"""Tests of the CDAC step, parasitic and held-charge measurement."""

import numpy as np
import pytest

from tabnix.weights import BITS, LSB_MV, ideal_mv, line_error, magnitudes, main, parasitic, read_held, read_steps

VREF = 1.0


def write_steps(path, parasitics, inputs=(-0.5, 0.0, 0.5), sign_p=-1, drop=None):
    """A steps file of an array whose P and N steps see the given parasitics, block by block"""
    lines = ["block,input_v,direction,bit,before_mv,step_mv,return_mv"]
    for block, held in enumerate(inputs):
        for direction, sign in (("p", sign_p), ("n", 1)):
            p = parasitics[block][direction]
            for bit in BITS:
                if drop == (block, direction, bit):
                    continue
                step = sign * ideal_mv(bit, VREF) / (1 + p)
                lines.append(f"{block},{held},{direction},{bit},{held * 1e3:.3f},{step:.6f},0.001")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_held(path, bend_mv=0.0):
    """Held voltages 0.98 of the input, one mid point moved by bend_mv on P only"""
    inputs = np.linspace(0.05, 1.15, 7)
    lines = ["input_p_v,held_p_v,input_n_v,held_n_v"]
    for index, level in enumerate(inputs):
        held_p = 0.98 * level + (bend_mv * 1e-3 if index == 3 else 0.0)
        other = 1.2 - level
        lines.append(f"{level:.6f},{held_p:.7f},{other:.6f},{0.98 * other:.7f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, monkeypatch, capsys, parasitics, **options):
    write_steps(tmp_path / "dac_weights_steps.csv", parasitics, **options)
    write_held(tmp_path / "dac_weights_table.csv", bend_mv=0.7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--vref", str(VREF)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def same(p):
    return [{"p": p, "n": p}] * 3


def test_ideal_steps_are_powers_of_two_lsb():
    print("checking the ideal step of each bit")
    assert ideal_mv(8, VREF) / LSB_MV == pytest.approx(256)
    assert ideal_mv(0, VREF) / LSB_MV == pytest.approx(1)


def test_known_parasitic(tmp_path, monkeypatch, capsys):
    print("checking p of an array with 5 % parasitic")
    figures = run(tmp_path, monkeypatch, capsys, same(0.05))
    assert figures["p_pct"] == pytest.approx(5.0, abs=1e-3)
    assert figures["step_p8"] == pytest.approx(256 / 1.05, rel=1e-5)
    assert figures["step_n0"] == pytest.approx(1 / 1.05, rel=1e-4)


def test_parasitic_of_twice_the_steps_is_not_half():
    print("checking that p follows the steps, not their inverse")
    steps = {bit: ideal_mv(bit, VREF) / 1.1 for bit in BITS}
    assert parasitic(steps, VREF) == pytest.approx(0.1)
    doubled = {bit: 2 * value for bit, value in steps.items()}
    assert parasitic(doubled, VREF) == pytest.approx(1.1 / 2 - 1)


@pytest.mark.parametrize("first, second", [(0.04, 0.06), (0.06, 0.04)])
def test_unequal_directions_are_kept_apart(tmp_path, monkeypatch, capsys, first, second):
    print(f"checking P at {first}, N at {second}")
    figures = run(tmp_path, monkeypatch, capsys, [{"p": first, "n": second}] * 3)
    assert figures["step_p8"] == pytest.approx(256 / (1 + first), rel=1e-5)
    assert figures["step_n8"] == pytest.approx(256 / (1 + second), rel=1e-5)
    assert figures["p_pct"] == pytest.approx(6.0, abs=1e-3)


@pytest.mark.parametrize("order", [(0.03, 0.05, 0.07), (0.07, 0.05, 0.03)])
def test_worst_block_and_middle_steps(tmp_path, monkeypatch, capsys, order):
    print(f"checking blocks with parasitics {order}")
    figures = run(tmp_path, monkeypatch, capsys, [{"p": p, "n": p} for p in order])
    assert figures["p_pct"] == pytest.approx(7.0, abs=1e-3)
    assert figures["step_p7"] == pytest.approx(128 / 1.05, rel=1e-5)


def test_wrong_sign_fails(tmp_path):
    print("checking that a P step that raises the plates fails")
    blocks = read_steps(write_steps(tmp_path / "s.csv", same(0.05), sign_p=1))
    with pytest.raises(ValueError, match="wrong way"):
        magnitudes(blocks[0])


def test_missing_step_fails(tmp_path):
    print("checking that a missing step fails")
    with pytest.raises(ValueError, match="lacks n3"):
        read_steps(write_steps(tmp_path / "s.csv", same(0.05), drop=(1, "n", 3)))


def test_garbled_steps_fail(tmp_path):
    print("checking garbled and missing step files")
    path = write_steps(tmp_path / "s.csv", same(0.05))
    text = path.read_text().replace("0.001\n", "nan\n", 1)
    path.write_text(text)
    with pytest.raises(ValueError):
        read_steps(path)
    path.write_text("block,input_v\n0,0.1\n")
    with pytest.raises(ValueError):
        read_steps(path)
    path.write_text("")
    with pytest.raises(ValueError):
        read_steps(path)
    with pytest.raises(ValueError):
        read_steps(tmp_path / "absent.csv")


def test_line_error_known_bend():
    print("checking the line error of y = x^2 at -1, 0, 1")
    error, slope, intercept = line_error([-1, 0, 1], [1, 0, 1])
    assert error == pytest.approx(2 / 3)
    assert slope == pytest.approx(0)
    assert intercept == pytest.approx(2 / 3)


def test_held_figures(tmp_path, monkeypatch, capsys):
    print("checking the held figures of a 0.7 mV bend on P")
    figures = run(tmp_path, monkeypatch, capsys, same(0.05))
    # one of seven points off by b leaves b * 6/7 at that point after the fit through all
    assert figures["held_nonlin_se_mv"] == pytest.approx(0.7 * 6 / 7, rel=1e-3)
    assert figures["held_gain"] == pytest.approx(0.98, abs=1e-3)


def test_held_range_and_garble_fail(tmp_path):
    print("checking held tables that miss the range or are garbled")
    path = tmp_path / "h.csv"
    path.write_text("input_p_v,held_p_v,input_n_v,held_n_v\n0.5,0.49,0.7,0.69\n0.6,0.59,0.6,0.59\n0.7,0.69,0.5,0.49\n")
    with pytest.raises(ValueError, match="span"):
        read_held(path)
    write_held(path)
    path.write_text(path.read_text().replace(",0.0", ",zz", 1))
    with pytest.raises(ValueError):
        read_held(path)
    with pytest.raises(ValueError):
        read_held(tmp_path / "absent.csv")
