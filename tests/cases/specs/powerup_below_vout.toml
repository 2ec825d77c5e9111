# VOUT 1.0 V with a power-up peak of 0.99 V, below VOUT
vin = ["1.8V", "3.6V"]
vout = "1.0V"
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]

[limits]
powerup_peak = "990mV"
