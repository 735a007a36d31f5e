import pytest

from gotsa import ngspice as simulator


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in a folder of its own and return its 'name = value' figures."""

    def run(deck, *files):
        figures = simulator.run(deck, tmp_path / deck.stem, files).figures()
        if not figures:
            raise AssertionError(f"{deck.name} printed no figures")
        return figures

    return run
