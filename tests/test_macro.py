import pytest

from opal_pump import macro
from opal_pump.ngspice import SimulationError


def fake_run(monkeypatch, tmp_path, log):
    def run_batch(deck, log_path, minutes):
        (tmp_path / "case.raw").write_text("raw")
        return log

    monkeypatch.setattr(macro, "run_batch", run_batch)
    monkeypatch.setattr(macro, "read_raw", lambda path: {"time": [0.0, 1e-9]})
    return {"dir": tmp_path}


def test_run_returns_the_vectors_and_deletes_the_raw(monkeypatch, tmp_path):
    where = fake_run(monkeypatch, tmp_path, "Note: True gmin stepping completed\n")
    vectors, log = macro.run(where, "case", "deck", 1)
    assert vectors == {"time": [0.0, 1e-9]} and "gmin" in log
    assert not (tmp_path / "case.raw").exists()


def test_run_refuses_the_transient_fallback(monkeypatch, tmp_path):
    where = fake_run(monkeypatch, tmp_path, "Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(SimulationError, match="transient fallback"):
        macro.run(where, "case", "deck", 1)
