# Tests of the shared main of the benches' post scripts

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import pfm_measure as measure  # noqa: E402


def peak(waves):
    return {"peak_v": float(waves["v(a)"].max())}


def test_prints_first_then_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.txt").write_text("time v(a)\n0 0.1\n1e-9 0.7\n2e-9 0.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.post_main("bench", "run.txt", peak, first=(("vin_v", 0.5),)) == 0
    assert capsys.readouterr().out == "vin_v = 0.5\npeak_v = 0.7\n"


def test_missing_folder_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.post_main("bench", "run.txt", peak) == 1


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.post_main("bench", "run.txt", peak) == 1


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.txt").write_text("time v(a)\n0 0.1\n1e-9 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.post_main("bench", "run.txt", peak) == 1
    assert "bench: error" in capsys.readouterr().err
