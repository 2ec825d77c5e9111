* mc: departure of the output from 1.2 V at 1 mA in mV, one mismatch sample a run
xdut VIN VOUT 0 VREF IBIAS ldo_aon

vin VIN 0 {vdd}
vref VREF 0 0.6
ibias VIN IBIAS {ibias}
iload VOUT 0 0

* From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
.nodeset v(VOUT)=1.2

.control
* The load rises from none to 1 mA in a DC sweep of 100 uA steps, each point starting from the last.
* On the extracted top cell one sample's operating point straight at 1 mA (mos_tt, -40 degC, 1.8 V,
* 100 nA) fell back on a pseudo-transient and ended with the hold set; a sweep in 50 uA steps reached
* the point that the other samples hold.
dc iload 0 1m 100u
let vout_mv = (v(VOUT)[length(v(VOUT)) - 1] - 1.2) * 1e3
echo "vout = $&vout_mv"
.endc
.end
