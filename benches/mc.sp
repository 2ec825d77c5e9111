* mc: departure of the output from 1.2 V at 1 mA in mV, one mismatch sample a run
xdut VIN VOUT 0 VREF IBIAS ldo_aon

vin VIN 0 {vdd}
vref VREF 0 0.6
ibias VIN IBIAS {ibias}
iload VOUT 0 1m

* From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
.nodeset v(VOUT)=1.2

.control
op
let vout_mv = (v(VOUT) - 1.2) * 1e3
echo "vout = $&vout_mv"
.endc
.end
