"""Guard-ring and LU.b checks on small drawn layouts."""

import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

from gotsa.rules import check, main

# tests/cases is no package, so load the generator by its path
spec = importlib.util.spec_from_file_location("rules_layouts", Path(__file__).parent / "cases" / "rules_layouts.py")
layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layouts)


def run(path, ring=False):
    return check(path, path.stem, ring)


def test_tie_within_limit_passes(tmp_path):
    assert run(layouts.tie_at(tmp_path, 19.9)) == []


def test_tie_beyond_limit_fails(tmp_path):
    [violation] = run(layouts.tie_at(tmp_path, 20.1))
    assert violation.rule == "LU.b"
    assert -0.5 <= violation.x_um <= 0
    assert "lies 20.10 um" in violation.message


def test_nplus_without_tie_fails(tmp_path):
    [violation] = run(layouts.no_tie(tmp_path))
    assert violation.rule == "LU.b"
    assert "no substrate tie" in violation.message


def test_closed_ring_passes(tmp_path):
    assert run(layouts.ring_closed(tmp_path), ring=True) == []


@pytest.mark.parametrize("case, x", [(layouts.ring_gap, 0), (layouts.ring_corner, 0), (layouts.ring_beside, 10)],
                         ids=["gap", "corner", "beside"])
def test_unguarded_device_fails(tmp_path, case, x):
    [violation] = run(case(tmp_path), ring=True)
    assert violation.rule == "guard ring"
    assert (violation.x_um, violation.y_um) == (x, 0)


def test_ring_without_device_fails(tmp_path):
    [violation] = run(layouts.ring_empty(tmp_path), ring=True)
    assert violation.rule == "guard ring"
    assert "no device active" in violation.message


@pytest.mark.parametrize("far_first", [False, True], ids=["near first", "far first"])
def test_farther_nplus_fails_alone(tmp_path, far_first):
    [violation] = run(layouts.two_nplus(tmp_path, far_first))
    assert -29 <= violation.x_um <= -25
    assert "lies 29.00 um" in violation.message


@pytest.mark.parametrize("far_first", [False, True], ids=["near first", "far first"])
def test_nearest_tie_counts(tmp_path, far_first):
    assert run(layouts.two_ties(tmp_path, far_first)) == []


@pytest.mark.parametrize("offset, clean", [(13.8, True), (14.5, False)], ids=["19.5 um", "20.5 um"])
def test_corner_distance_is_euclidean(tmp_path, offset, clean):
    assert (run(layouts.diagonal(tmp_path, offset)) == []) == clean


def test_main_clean(tmp_path, capsys):
    path = layouts.tie_at(tmp_path, 19.9)
    assert main(["--gds", str(path), "--cell", path.stem]) == 0
    assert capsys.readouterr().out == "rules: clean, 1 cell\n"


def test_main_prints_lub_line(tmp_path, capsys):
    path = layouts.tie_at(tmp_path, 20.1)
    assert main(["--gds", str(path), "--cell", path.stem]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "tie_at_20100nm: LU.b: N+ at (0.00, 5.00) um lies 20.10 um from the nearest substrate tie (limit 20 um)",
        "rules: 1 violation in 1 cell",
    ]


def test_main_prints_ring_line(tmp_path, capsys):
    path = layouts.ring_gap(tmp_path)
    assert main(["--gds", str(path), "--cell", path.stem, "--ring"]) == 1
    assert capsys.readouterr().out.splitlines()[0] == (
        "ring_gap: guard ring: no closed substrate-tie ring around the device active area at (0.00, 0.00) um")


def test_missing_gds(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    assert main(["--gds", str(path), "--cell", "absent"]) == 2
    assert f"GDS file {path} does not exist" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(64))
    assert main(["--gds", str(path), "--cell", "garbled"]) == 2
    assert f"{path} can't be read as GDS" in capsys.readouterr().err


def test_oasis_named_gds_is_refused(tmp_path, capsys):
    gds = layouts.ring_closed(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    path = tmp_path / "oasis.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    assert main(["--gds", str(path), "--cell", "ring_closed"]) == 2
    assert f"{path} can't be read as GDS" in capsys.readouterr().err
    assert main(["--gds", str(gds), "--cell", "ring_closed"]) == 0


def test_unknown_cell(tmp_path, capsys):
    path = layouts.ring_closed(tmp_path)
    assert main(["--gds", str(path), "--cell", "csa_input"]) == 2
    assert f"no cell csa_input in {path}" in capsys.readouterr().err


def test_default_cells_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main([]) == 2
    captured = capsys.readouterr()
    assert "build/gds/csa_input.gds" in captured.err
    assert "build/gds/csa_feedback.gds" in captured.err
    assert captured.out == "rules: 2 cells not checked\n"


def test_default_cells(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True)
    layouts.write(folder, "csa_input", layouts.transistor() + layouts.ring(0.5))
    layouts.write(folder, "csa_feedback", layouts.transistor() + layouts.tie(5, -1, 7, 1))
    monkeypatch.chdir(tmp_path)
    assert main([]) == 1
    ring_line, summary = capsys.readouterr().out.splitlines()
    assert ring_line.startswith("csa_input: guard ring: ")
    assert summary == "rules: 1 violation in 1 cell"
