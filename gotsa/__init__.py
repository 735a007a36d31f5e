"""GOTSA: sizing, layout and checks of a low-noise charge-sensitive channel on IHP SG13G2."""

__version__ = "0.1.0"
