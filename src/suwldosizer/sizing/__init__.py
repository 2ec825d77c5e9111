from .dual_ea import size_dual_ea
from .power_stage import SizingError, size_capacitor, size_divider, size_pass

__all__ = ["SizingError", "size_capacitor", "size_divider", "size_dual_ea", "size_pass"]
