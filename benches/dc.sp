* dc: quiescent current at no load, and the output at 1 mA and at the ends of the load range.
* It probes no inner net, so it runs on the top cell of a layout fault too (signoff probes only the
* nets labelled in the top cell there); the pass gate's levels are the load bench's.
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
set op_mv = $&vout_mv
let vin_op = v(VIN)
set vin_op = $&vin_op

alter iload dc = 10u
op
let vout_mv = v(VOUT) * 1e3
echo "vout_10u = $&vout_mv"
alter iload dc = 2m
op
let vout_mv = v(VOUT) * 1e3
echo "vout_2m = $&vout_mv"

* F7: the same point reached by slow ramps, of the load from 10 uA and of VIN from 1.8 V
dc iload 10u 2m 10u
let ramp_mv = v(VOUT)[99] * 1e3
echo "ramp_load = $&ramp_mv"
* The VIN ramp runs only where the load ramp found the operating point. Where it did not, the run fails
* on the load ramp already (benches/oppoint.py), and the VIN ramp would start from the same false point:
* on a faulted top cell each of its 181 points then failed to converge and fell back on a pseudo-transient,
* 20 minutes a run.
let apart_mv = abs(ramp_mv - $op_mv)
if apart_mv <= 1
  alter iload dc = 1m
  dc vin 1.8 3.6 0.01
  * The ramp ends where the operating point sits, at 1.8 V or at 3.6 V
  if $vin_op < 2.7
    let ramp_mv = v(VOUT)[0] * 1e3
  else
    let ramp_mv = v(VOUT)[length(v(VOUT)) - 1] * 1e3
  end
  echo "ramp_vin = $&ramp_mv"
end
.endc
.end
