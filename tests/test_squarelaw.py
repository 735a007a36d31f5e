import sympy
import pytest

from gotsa import enc, squarelaw
from gotsa.squarelaw import CDET, CF, COX, L


def test_thermal_optimum_is_a_third_of_the_external_capacitance():
    assert sympy.simplify(squarelaw.thermal_width() - (CDET + CF) / (3 * COX * L)) == 0


def test_flicker_optimum_matches_the_external_capacitance():
    assert sympy.simplify(squarelaw.flicker_width() - (CDET + CF) / (COX * L)) == 0


def test_flicker_optimum_is_three_times_the_thermal_one():
    assert squarelaw.ratio() == 3


def test_equation_11_as_printed_gives_nine_times_the_stated_width():
    # Its (Cox W L)^(3/2) comes from the gm Cg of equation (9); the paper's own solution needs 1/2
    assert sympy.simplify(squarelaw.printed_thermal_width() / squarelaw.thermal_width()) == 9


def test_thermal_term_has_the_units_of_charge_squared():
    # 4kT Ctot^2 / (gm tau) is J F^2 / (S s) = C^2, while dividing by gm Cg as printed leaves C V
    joule, farad, siemens, second, coulomb, volt = sympy.symbols("J F S s C V", positive=True)
    units = {joule: coulomb * volt, farad: coulomb / volt, siemens: coulomb / (volt * second)}
    correct = (joule * farad**2 / (siemens * second)).subs(units)
    printed = (joule * farad**2 / (siemens * farad * second)).subs(units)
    assert sympy.simplify(correct) == coulomb**2
    assert sympy.simplify(printed) == coulomb * volt


def test_model_uses_the_derived_width():
    front = enc.Front(cdet=1e-12, cf=200e-15, tau=1e-6)
    cox = enc.cox("tt")
    derived = squarelaw.thermal_width().subs({CDET: front.cdet, CF: front.cf, COX: cox, L: 1.0})
    assert enc.square_law_width(front, 1.0) == pytest.approx(float(derived), rel=1e-9, abs=0)
