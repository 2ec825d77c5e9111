from .power_stage import SizingError, size_capacitor, size_divider, size_pass, size_power_stage

__all__ = ["SizingError", "size_capacitor", "size_divider", "size_pass", "size_power_stage"]
