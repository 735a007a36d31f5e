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


# A singular matrix that gmin stepping got past

SINGULAR = "Warning: singular matrix:  check node xamp.rm_1\n"


@pytest.mark.parametrize("log, kept", [
    (SINGULAR + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", True),
    (SINGULAR + "Note: Starting source stepping\nNote: Source stepping completed\n", True),
    (SINGULAR, False),
    (SINGULAR + "Note: Dynamic gmin stepping completed\nError: no such vector v(x)\n", False),
    (SINGULAR + "Warning: Dynamic gmin stepping failed\nNote: Transient op started\n"
     "Note: Transient op finished successfully\n", False),
    (SINGULAR + "Note: Dynamic gmin stepping completed\n" + SINGULAR, False),
    ("Note: Dynamic gmin stepping completed\n", False),
])
def test_only_a_singular_matrix_that_stepping_got_past_stands(log, kept):
    assert ngspice.recovered(log) is kept


def test_a_run_past_a_singular_matrix_stands(tmp_path):
    deck = """* singular first pass
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
echo "Warning: singular matrix:  check node b"
echo "Note: Dynamic gmin stepping completed"
let half = v(b)
print half
.endc
.end
"""
    assert ngspice.run(deck, tmp_path / "kept").figure("half") == pytest.approx(0.5)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck.replace("Dynamic gmin stepping completed", "Dynamic gmin stepping failed"),
                    tmp_path / "voided")
