"""Sizing, drawing and characterisation of capless LDO regulators on IHP SG13G2."""

__version__ = "0.1.0"
