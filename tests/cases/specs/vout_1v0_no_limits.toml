# VOUT 1.0 V with no limits: every limit by default, the window and power-up peak following VOUT
vin = ["1.8V", "3.6V"]
vout = "1.0V"
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]
