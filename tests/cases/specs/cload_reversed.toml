# Load-capacitance minimum above its maximum
vin = ["1.8V", "3.6V"]
iload = ["10uA", "2mA"]
cload = ["100pF", "10pF"]
vout = "1.2V"
