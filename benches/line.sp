* line: change of the output for VIN 1.8 to 3.6 V at 1 mA
xdut VIN VOUT 0 VREF IBIAS ldo_aon

vin VIN 0 1.8
vref VREF 0 0.6
ibias VIN IBIAS {ibias}
iload VOUT 0 1m

* From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
.nodeset v(VOUT)=1.2

.control
op
let low = v(VOUT)
* Vectors stay in their own plot, so the first output is kept as a variable
set low = $&low
alter vin dc = 3.6
op
let dvout_mv = abs(v(VOUT) - $low) * 1e3
echo "dvout = $&dvout_mv"
.endc
.end
