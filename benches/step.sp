* step: VOUT while VIN steps 1.8 to 3.6 V and back at 1 mA, and while the load steps 1 mA to 10 uA and back
xdut VIN VOUT 0 VREF IBIAS ldo_aon

* The stretch rows name no IBIAS; the transients run at its low end, where the amplifiers are slowest.
.param ibias_step=100n
* 0 to 450 us: VIN 1.8 to 3.6 V in 10 us at 20 us and back in 10 us at 230 us, at 1 mA.
* Then VIN goes to {vdd} in 10 us; the load falls to 10 uA in 1 us at 600 us and rises to 1 mA in 1 us at 900 us.
vin VIN 0 pwl(0 1.8 20u 1.8 30u 3.6 230u 3.6 240u 1.8 450u 1.8 460u {vdd})
vref VREF 0 0.6
ibias VIN IBIAS {ibias_step}
iload VOUT 0 pwl(0 1m 600u 1m 601u 10u 900u 10u 901u 1m)
cload VOUT 0 {cload}

* From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
.nodeset v(VOUT)=1.2

.control
* A largest step of 0.5 us, half the load's edge: on the extracted top cell at mos_ss, -40 degC, 1.8 V
* and 100 pF it moved the three figures by 2.2 mV at most against 0.1 us (453.5, 433.0 and 449.3 mV
* against 451.3, 431.7 and 449.8 mV), in 8 s of ngspice against 44 s.
tran 0.5u 1200u
meas tran settled find v(VOUT) at=0
meas tran line_high max v(VOUT) from=0 to=450u
meas tran line_low min v(VOUT) from=0 to=450u
let line_dev = max(line_high - settled, settled - line_low) * 1e3
echo "line_dev = $&line_dev"
* Overshoot on release against VOUT settled at 10 uA; undershoot on the step against the same level
meas tran light find v(VOUT) at=899u
meas tran release_high max v(VOUT) from=600u to=899u
meas tran step_low min v(VOUT) from=900u to=1200u
let overshoot = (release_high - light) * 1e3
let undershoot = (light - step_low) * 1e3
echo "overshoot = $&overshoot"
echo "undershoot = $&undershoot"
.endc
.end
