# A kit that is not on this machine
kit = "nokit"
vin = ["1.8V", "3.6V"]
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]
vref = "0.6V"
vout = "1.2V"
