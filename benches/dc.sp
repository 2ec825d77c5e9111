* dc: quiescent current at no load, output at 1 mA, and the pass gate at the ends of the load range
xdut VIN VOUT 0 VREF IBIAS ldo_aon

vin VIN 0 {vdd}
vref VREF 0 0.6
* IBIAS is drawn from VIN, so the supply current holds it too
ibias VIN IBIAS {ibias}
iload VOUT 0 0

* From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
.nodeset v(VOUT)=1.2

.control
op
let iq_ua = -i(vin) * 1e6
echo "iq = $&iq_ua"

alter iload dc = 1m
op
let vout_mv = v(VOUT) * 1e3
echo "vout = $&vout_mv"
echo "op_1m = $&vout_mv"
let vin_op = v(VIN)
set vin_op = $&vin_op

* DR1: PG reaches the level the pass device needs at the least and the full load
alter iload dc = 10u
op
let vout_mv = v(VOUT) * 1e3
let pg_mv = v(xdut.PG) * 1e3
echo "vout_10u = $&vout_mv"
echo "pg_10u = $&pg_mv"
alter iload dc = 2m
op
let vout_mv = v(VOUT) * 1e3
let pg_mv = v(xdut.PG) * 1e3
echo "vout_2m = $&vout_mv"
echo "pg_2m = $&pg_mv"

* F7: the same point reached by slow ramps, of the load from 10 uA and of VIN from 1.8 V
dc iload 10u 2m 10u
let ramp_mv = v(VOUT)[99] * 1e3
echo "ramp_load = $&ramp_mv"
alter iload dc = 1m
dc vin 1.8 3.6 0.01
* The ramp ends where the operating point sits, at 1.8 V or at 3.6 V
if $vin_op < 2.7
  let ramp_mv = v(VOUT)[0] * 1e3
else
  let ramp_mv = v(VOUT)[length(v(VOUT)) - 1] * 1e3
end
echo "ramp_vin = $&ramp_mv"
.endc
.end
