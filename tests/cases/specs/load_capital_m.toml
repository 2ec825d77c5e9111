# A load written with M, which SPICE reads as milli
vin = ["1.8V", "3.6V"]
iload = ["10uA", "2M"]
cload = ["10pF", "100pF"]
vout = "1.2V"
