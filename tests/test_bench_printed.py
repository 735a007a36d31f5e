import pytest

from gotsa import bench, ngspice


def test_a_run_without_a_log_keeps_its_own_error(tmp_path, monkeypatch):
    def missing(text, folder):
        raise ngspice.SimulationError("ngspice is not on PATH")

    monkeypatch.setattr(ngspice, "run", missing)
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        bench.printed("* deck\n.end\n", tmp_path / "run")


def test_a_figure_that_is_not_a_number_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda text, folder: ngspice.Run(folder, "power_uw = nan%\n"))
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        bench.printed("* deck\n.end\n", tmp_path / "run")
