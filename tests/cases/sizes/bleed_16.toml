# Always-on specification with a load of 10 uA to 1 mA into 10 to 50 pF: a bleed of 16 x IBIAS
name = "bleed_16"
kit = "ihp-sg13g2"
vin = ["1.8V", "3.6V"]
vout = "1.2V"
iload = ["10uA", "1mA"]
cload = ["10pF", "50pF"]
vref = "0.6V"
ibias = ["100nA", "250nA"]

# Limits of the specification table
[limits]
iq = "10uA"
vout = ["1170mV", "1230mV"]
line_regulation = "10mV"
load_regulation = "15mV"
phase_margin = 45
psrr_1k = 40
vout_spread = "30mV"
powerup_peak = "1320mV"
undershoot = "200mV"
overshoot = "120mV"
line_transient = "120mV"
phase_margin_no_load = 45
area_mm2 = 0.04
