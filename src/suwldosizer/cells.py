"""The regulator's cells: those drawn today, and every cell of its netlist."""

DRAWN = ("pass_pmos", "fb_divider", "cap_cc", "cap_out", "cap_cp", "fast_path", "accurate_path", "bias", "ldo_aon")
CELLS = ("pass_pmos", "fb_divider", "cap_cc", "cap_out", "cap_cp", "bias", "fast_path", "accurate_path", "ldo_aon")
