"""Square-law optima of M1's width, from equations (11) and (12) of the CSA paper."""

import sympy

W, L, ID, CDET, CF, COX, MU, KF, KT, TAU = sympy.symbols("W L I_D C_det C_f C_ox mu K_f kT tau", positive=True)
N_TH, N_F, GAMMA = sympy.symbols("N_th N_f gamma", positive=True)

# Gate capacitance and square-law gm
GATE = COX * W * L
GM = sympy.sqrt(2 * MU * GATE * ID / L**2)


def thermal(gate_power=sympy.Rational(1, 2)):
    """ENC^2 of the thermal term as a function of W.

    Equation (11) as printed has (Cox W L)^(3/2) in the denominator, which follows from equation (9)
    dividing by gm Cg. Series white noise goes as Ctot^2 / gm, so the power is 1/2; the printed form
    is kept to show which of the two gives the paper's stated optimum.
    """
    return 4 * KT * GAMMA * (CDET + CF + GATE) ** 2 * L / (sympy.sqrt(2 * MU * ID) * GATE**gate_power) * N_TH / TAU


def flicker():
    """ENC^2 of the flicker term, equation (12)."""
    return KF * (CDET + CF + GATE) ** 2 / GATE * N_F


def optimum(expression):
    """The width that makes d(ENC^2)/dW zero."""
    found = sympy.solve(sympy.diff(expression, W), W)
    if len(found) != 1:
        raise ValueError(f"expected one stationary width, found {found}")
    return sympy.simplify(found[0])


def thermal_width():
    return optimum(thermal())


def flicker_width():
    return optimum(flicker())


def printed_thermal_width():
    """The optimum of equation (11) exactly as printed."""
    return optimum(thermal(sympy.Rational(3, 2)))


def ratio():
    """The flicker optimum over the thermal one."""
    return sympy.simplify(flicker_width() / thermal_width())
