# Always-on specification with VOUT 1.0 V from VREF 0.6 V: a divider of unequal strings
name = "vout_1v0"
kit = "ihp-sg13g2"
vin = ["1.8V", "3.6V"]
vout = "1.0V"
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]
vref = "0.6V"
ibias = ["100nA", "250nA"]

# Limits of the specification table
[limits]
iq = "10uA"
vout = ["975mV", "1025mV"]
line_regulation = "10mV"
load_regulation = "15mV"
phase_margin = 45
psrr_1k = 40
vout_spread = "30mV"
powerup_peak = "1100mV"
undershoot = "200mV"
overshoot = "120mV"
line_transient = "120mV"
phase_margin_no_load = 45
area_mm2 = 0.04
