import pytest

from gotsa import ngspice

DIVIDER = """Divider
V1 top 0 2
R1 top mid 1k
R2 mid 0 3k
.control
op
let middle = v(mid)
print middle
.endc
.end
"""


def test_run_prints_its_figures(tmp_path):
    run = ngspice.run(DIVIDER, tmp_path / "run")
    assert run.figure("middle") == pytest.approx(1.5, rel=1e-6, abs=0)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="printed no gain"):
        ngspice.run(DIVIDER, tmp_path / "run").figure("gain")


def test_figure_that_is_not_a_number_fails(tmp_path):
    run = ngspice.Run(tmp_path, "gain = fast\n")
    with pytest.raises(ngspice.SimulationError, match="gain = fast is not a number"):
        run.figures()


def test_unknown_model_fails_although_ngspice_exits_zero(tmp_path):
    deck = DIVIDER.replace("R2 mid 0 3k", "M2 mid mid 0 0 nosuchmodel")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "run")


def test_error_in_the_control_block_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="Error"):
        ngspice.run(DIVIDER.replace("let middle = v(mid)", "let middle = v(nowhere)"), tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        ngspice.run(DIVIDER, tmp_path / "run")


def test_run_past_its_time_limit_fails(tmp_path):
    slow = DIVIDER.replace("op\n", "tran 1n 10m\n")
    with pytest.raises(ngspice.SimulationError, match="did not finish within 0.2 s"):
        ngspice.run(slow, tmp_path / "run", timeout=0.2)


def test_pool_keeps_the_order_of_its_tasks():
    assert ngspice.run_all([lambda value=value: value for value in range(20)], jobs=3) == list(range(20))
