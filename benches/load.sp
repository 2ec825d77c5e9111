* load: change of the output for a load of 10 uA to 2 mA, and the pass gate at both loads
xdut VIN VOUT 0 VREF IBIAS ldo_aon

vin VIN 0 {vdd}
vref VREF 0 0.6
ibias VIN IBIAS {ibias}
iload VOUT 0 10u

* From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
.nodeset v(VOUT)=1.2

.control
op
let light = v(VOUT)
* DR1: PG reaches the level the pass device needs at the least and the full load
let pg_mv = v(xdut.PG) * 1e3
echo "pg_10u = $&pg_mv"
* Vectors stay in their own plot, so the first output is kept as a variable
set light = $&light
alter iload dc = 2m
op
let dvout_mv = abs(v(VOUT) - $light) * 1e3
echo "dvout = $&dvout_mv"
let pg_mv = v(xdut.PG) * 1e3
echo "pg_2m = $&pg_mv"
.endc
.end
