"""The main job's header and its list of open rows."""

import pytest

from tabnix import run


def test_header_of_a_slow_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    text = run.header_text(run.corner_of("ss_cold"))
    assert ".lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert ".temp -40" in text
    assert ".param vdd=1.08" in text
    assert ".param vref=1.0" in text


def test_header_of_typical_takes_typical_passives(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    text = run.header_text(run.corner_of("tt"))
    assert "cornerRES.lib res_typ" in text
    assert "mos_tt" in text and "mos_ss" not in text


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        run.corner_of("nocorner")


def test_open_rows_of_the_convert_figures(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("tabnix:spec:stress_convert       best 1.4 V at ff_hot\n"
                       "tabnix:spec:parasitic            best 6.3 %\n"
                       "bootstrap-isolbox                tool: a stand-in\n")
    monkeypatch.setattr(run, "PENDING", pending)
    rows = run.open_rows({"stress_v", "gain"})
    assert rows == [("stress_convert", "stress_v", "best 1.4 V at ff_hot")]
    assert run.open_rows({"gain"}) == []
