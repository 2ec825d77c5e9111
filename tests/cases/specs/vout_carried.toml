# VOUT at exactly the minimum VIN less the 0.3 V dropout
vin = ["1.8V", "3.6V"]
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]
vref = "0.6V"
vout = "1.5V"
