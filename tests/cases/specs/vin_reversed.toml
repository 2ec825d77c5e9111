# VIN minimum above its maximum
vin = ["3.6V", "1.8V"]
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]
vout = "1.2V"
