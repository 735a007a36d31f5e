"""Square-law optima of M1's width, from equations (11) and (12) of the CSA paper."""

import sympy

W, L, ID, CDET, CF, COX, MU, KF, KT, TAU = sympy.symbols("W L I_D C_det C_f C_ox mu K_f kT tau", positive=True)
N_TH, N_F, GAMMA = sympy.symbols("N_th N_f gamma", positive=True)

# Gate capacitance and square-law gm
GATE = COX * W * L
GM = sympy.sqrt(2 * MU * GATE * ID / L**2)


def thermal():
    """ENC^2 of the thermal term: series white noise 4 kT gamma / gm, through Ctot^2."""
    return 4 * KT * GAMMA / GM * (CDET + CF + GATE) ** 2 * N_TH / TAU


def printed_thermal():
    """Equation (11) as printed, with (Cox W L)^(3/2) in the denominator.

    That follows from equation (9) dividing by gm Cg rather than gm, so it is the thermal term over Cg.
    """
    return thermal() / GATE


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
    return optimum(printed_thermal())


def ratio():
    """The flicker optimum over the thermal one."""
    return sympy.simplify(flicker_width() / thermal_width())
