"""Sizing, drawing and characterisation of capless LDO regulators on IHP SG13G2."""

__version__ = "0.1.0"

from .spec import LdoSpec  # noqa: E402
from .sizing import size_dual_ea  # noqa: E402

__all__ = ["LdoSpec", "size_dual_ea"]
