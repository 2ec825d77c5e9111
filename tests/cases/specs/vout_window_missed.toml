# VOUT 1.0 V with the always-on window of 1.17 to 1.23 V, which does not contain it
vin = ["1.8V", "3.6V"]
vout = "1.0V"
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]

[limits]
vout = ["1170mV", "1230mV"]
