import tomllib

import pytest

from gotsa import bench, cli, corners, kit, ngspice, power

LIMIT = 150.0

SPEC = """[[spec]]
name = "gain"
max = 6.0
unit = "mV/fC"

[[spec]]
name = "power"
figure = "supply.power_uw"
max = {max}
unit = "uW"
"""


def arguments(tmp_path, limits):
    return type("Args", (), {"out": str(tmp_path / "power"), "limits": str(limits), "jobs": 2})


def limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# Worst and limit

@pytest.mark.parametrize("values, name", [({"a": 120.0, "b": 149.0}, "b"), ({"b": 149.0, "a": 120.0}, "b")])
def test_the_worst_is_the_greatest_in_either_order(values, name):
    assert power.worst(values) == (name, 149.0)


def test_no_power_has_no_worst():
    with pytest.raises(power.PowerError):
        power.worst({})


@pytest.mark.parametrize("value, status", [(LIMIT - 0.001, 0), (LIMIT, 1), (LIMIT + 0.001, 1)])
def test_a_power_that_reaches_the_limit_fails(value, status, capsys):
    assert power.report({"tt_bcs_27": (120.0, None), "sf_bcs_m40": (value, None)}, LIMIT) == status
    out = capsys.readouterr().out
    assert f"power worst: sf_bcs_m40 {value:.6g} uW" in out
    assert ("reach the limit" in out) == bool(status)


def test_a_failed_run_fails_and_leaves_the_worst_unknown(capsys):
    assert power.report({"tt_bcs_27": (120.0, None), "ss_bcs_85": (None, "singular matrix")}, LIMIT) == 1
    out = capsys.readouterr().out
    assert "power ss_bcs_85: failed: singular matrix" in out
    assert "power worst: unknown, 1 of 2 crossings gave no power" in out


@pytest.mark.parametrize("found", [{}, {"total_ua": [40.0]}, {"power_uw": [130.0, 131.0]}, {"power_uw": [0.0]},
                                   {"power_uw": [float("nan")]}])
def test_a_run_without_one_power_fails(found):
    with pytest.raises(ngspice.SimulationError):
        power.reading(found, "run")


# The whole command with the bench stood in for

def test_every_crossing_is_printed_in_order(tmp_path, monkeypatch, capsys):
    values = {corner.name: 100.0 + number for number, corner in enumerate(corners.POWER)}

    def figures(name, corner, folder, may_fail):
        return {"power_uw": [values[corner.name]]}

    monkeypatch.setattr(bench, "deck_figures", figures)
    assert power.main(arguments(tmp_path, limits_file(tmp_path, SPEC.format(max=LIMIT)))) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:-1] == [f"power {name}: power_uw = {value:g}" for name, value in values.items()]
    assert lines[-1] == "power worst: fs_wcs_85 129 uW"


@pytest.mark.parametrize("fault", ["no figure", "error"])
def test_a_missing_figure_or_a_run_error_fails(fault, tmp_path, monkeypatch, capsys):
    def figures(name, corner, folder, may_fail):
        if corner.name != "sf_bcs_m40":
            return {"power_uw": [120.0]}
        if fault == "error":
            raise ngspice.SimulationError(f"{folder}: timestep too small")
        return {"total_ua": [36.0]}

    monkeypatch.setattr(bench, "deck_figures", figures)
    assert power.main(arguments(tmp_path, limits_file(tmp_path, SPEC.format(max=LIMIT)))) == 1
    out = capsys.readouterr().out
    assert "power sf_bcs_m40: failed:" in out
    assert "power worst: unknown" in out


# The limit

def test_the_limit_is_the_specifications():
    rows = tomllib.loads(kit.LIMITS.read_text())["spec"]
    assert power.limit() == next(row["max"] for row in rows if row["name"] == "power")


def test_the_limit_is_read_from_the_given_file(tmp_path):
    assert power.limit(limits_file(tmp_path, SPEC.format(max=123.5))) == 123.5


@pytest.mark.parametrize("text", [None, "[[spec]\nname = 'power'", SPEC.format(max='"150"'), SPEC.format(max=-1),
                                  SPEC.replace('"power"', '"supply"').format(max=LIMIT),
                                  SPEC.replace('"uW"', '"mW"').format(max=LIMIT), "spec = 3\n"])
def test_a_missing_or_garbled_limits_file_fails(text, tmp_path, monkeypatch, capsys):
    path = tmp_path / "limits.toml" if text is None else limits_file(tmp_path, text)
    with pytest.raises(power.PowerError):
        power.limit(path)

    monkeypatch.setattr(bench, "deck_figures", lambda *args, **options: {"power_uw": [100.0]})
    assert cli.main(["crossings", "power", "--out", str(tmp_path / "power"), "--limits", str(path)]) == 2
    assert "gotsa crossings:" in capsys.readouterr().err


# The real supply bench at one crossing

def test_the_supply_bench_gives_a_power(tmp_path):
    value = power.measure(corners.crossing("tt_wcs_27", corners.POWER), tmp_path)
    assert 50.0 < value < 300.0
