# VOUT 1 mV above what the minimum VIN can carry
vin = ["1.8V", "3.6V"]
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]
vref = "0.6V"
vout = "1.501V"
