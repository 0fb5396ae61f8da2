"""The comparator runs' offset study and report, on run folders written here."""

import os

import pytest

from tabnix import cmp_runs


def fake_runs(folder, offsets, nominal=True):
    """Run folders as signoff sim leaves them: the nominal run and one a sample."""
    runs = []
    names = (["tt_vcm_0.6"] if nominal else []) + [f"tt_vcm_0.6_sample_{k + 1}" for k in range(len(offsets))]
    values = ([0.1] if nominal else []) + list(offsets)
    for name, value in zip(names, values):
        run = os.path.join(folder, name)
        os.makedirs(run)
        with open(os.path.join(run, "run.log"), "w") as handle:
            handle.write(f"t_dec_ns = 0.9\noffset_mv = {value}\n")
        runs.append(run)
    return runs


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setattr(cmp_runs, "OUT", str(tmp_path / "comparator"))
    monkeypatch.setattr(cmp_runs, "DOC", str(tmp_path / "runs.md"))
    return tmp_path


def test_offset_sigma_of_first_ten_and_all(out, monkeypatch):
    offsets = [1.0, -1.0] * 10
    runs = fake_runs(str(out / "runs"), offsets)
    monkeypatch.setattr(cmp_runs, "signoff_sim", lambda *args, **kwargs: runs)
    cmp_runs.offset(20)
    rows = cmp_runs.read_csv("offset_samples.csv")
    assert rows[0] == ["samples", "mean_mv", "sigma_mv"]
    assert rows[1] == ["1 to 10", "0.000", "1.054"]
    assert rows[2] == ["1 to 20", "0.000", "1.026"]


def test_offset_takes_the_first_ten_by_number_not_by_name(out, monkeypatch):
    # samples 1 to 10 at 1 mV apart, 11 to 12 far off: by name, 10, 11 and 12 would sort
    # before 2
    offsets = [float(k) for k in range(10)] + [100.0, -100.0]
    runs = fake_runs(str(out / "runs"), offsets)
    monkeypatch.setattr(cmp_runs, "signoff_sim", lambda *args, **kwargs: sorted(runs))
    cmp_runs.offset(12)
    rows = cmp_runs.read_csv("offset_samples.csv")
    assert rows[1] == ["1 to 10", "4.500", "3.028"]


def test_offset_refuses_fewer_samples_than_the_row(out):
    with pytest.raises(ValueError, match="at least the row's 10"):
        cmp_runs.offset(5)


def test_offset_refuses_a_missing_sample(out, monkeypatch):
    runs = fake_runs(str(out / "runs"), [1.0] * 11)
    monkeypatch.setattr(cmp_runs, "signoff_sim", lambda *args, **kwargs: runs)
    with pytest.raises(RuntimeError, match="11 offsets for 12 samples"):
        cmp_runs.offset(12)


def test_offset_refuses_a_run_without_its_figure(out, monkeypatch):
    runs = fake_runs(str(out / "runs"), [1.0, 2.0] * 5)
    with open(os.path.join(runs[-1], "run.log"), "w") as handle:
        handle.write("t_dec_ns = 0.9\n")
    monkeypatch.setattr(cmp_runs, "signoff_sim", lambda *args, **kwargs: runs)
    with pytest.raises(RuntimeError, match="no offset_mv"):
        cmp_runs.offset(10)


def test_report_gives_only_the_tables_that_were_run(out):
    cmp_runs.write_csv(os.path.join(cmp_runs.OUT, "offset_samples.csv"),
                       ["samples", "mean_mv", "sigma_mv"], [["1 to 10", "0.1", "2.0"]])
    cmp_runs.report()
    text = open(cmp_runs.DOC).read()
    assert "## Offset over more samples" in text
    assert "| 1 to 10 | 0.1 | 2.0 |" in text
    assert "## Neutralized, bare and same-side" not in text
    assert "## Kickback peak against the dummies' width" not in text
