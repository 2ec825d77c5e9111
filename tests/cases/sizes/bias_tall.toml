# Always-on specification with IBIAS 120 to 300 nA and 20 uA of quiescent current: a taller bias cell
name = "bias_tall"
kit = "ihp-sg13g2"
vin = ["1.8V", "3.6V"]
vout = "1.2V"
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]
vref = "0.6V"
ibias = ["120nA", "300nA"]

# Limits of the specification table
[limits]
iq = "20uA"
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
