# Forward bias of the pass well at its limit
vin = ["1.8V", "3.6V"]
iload = ["10uA", "2mA"]
cload = ["10pF", "100pF"]
vref = "0.6V"
vout = "1.2V"
body_bias = "0.4V"
