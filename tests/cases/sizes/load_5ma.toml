# Always-on specification with a load of 10 uA to 5 mA: VIN and VOUT straps for 5 mA
name = "load_5ma"
kit = "ihp-sg13g2"
vin = ["1.8V", "3.6V"]
vout = "1.2V"
iload = ["10uA", "5mA"]
cload = ["10pF", "100pF"]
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
