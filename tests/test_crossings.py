"""Crossing configuration written for the shortest benches."""

import tomllib

import pytest

from tabnix import crossings

PROJECT = {
    "include": "signoff/tabnix.limits.toml",
    "library": {"cells": ["comparator"], "schematic": "build/xschem/{cell}.spice"},
    "bench": [{"name": "decision", "deck": "benches/decision.sp"}, {"name": "noise", "deck": "benches/noise.sp"}],
    "spec": [
        {"name": "hysteresis", "figure": "decision.hysteresis_mv", "max": 0.2, "at": {"vcm": [0.55, 0.65]}},
        {"name": "offset_sigma", "figure": "decision.offset_mv", "max": 2.5, "samples": 10, "corners": ["tt"]},
    ],
}
LOCKED = {
    "kind": "models",
    "kit": "ihp-sg13g2",
    "models": {"no_liberty": "an analog macro"},
    "spec": [
        {"name": "decision_time", "figure": "decision.t_dec_ns", "max": 5},
        {"name": "noise", "figure": "noise.vn_rms_mv", "max": 0.5, "corners": ["tt"]},
    ],
}


def test_config_keeps_rows_of_the_chosen_benches_only():
    text = crossings.crossing_config(PROJECT, LOCKED, ["decision"])
    config = tomllib.loads(text)
    names = [row["name"] for row in config["spec"]]
    assert names == ["decision_time", "hysteresis"]
    assert config["spec"][1]["at"] == {"vcm": [0.55, 0.65]}
    assert [bench["name"] for bench in config["bench"]] == ["decision"]


def test_config_has_every_crossing_with_its_passives():
    config = tomllib.loads(crossings.crossing_config(PROJECT, LOCKED, ["decision"]))
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert set(corners) == {crossing["name"] for crossing in crossings.CROSSINGS}
    assert corners["ss_fast_passives"]["process"] == "ss" and corners["ss_fast_passives"]["cap"] == "bcs"
    assert corners["ff_slow_passives"]["process"] == "ff" and corners["ff_slow_passives"]["res"] == "wcs"
    assert corners["ff_hot_lv"]["vdd"] == 1.08


def test_unknown_bench_fails():
    with pytest.raises(KeyError):
        crossings.crossing_config(PROJECT, LOCKED, ["kickback"])
