* powerup: highest VOUT while VIN, IBIAS and VREF arrive in each order, and while IBIAS is lost
xdut VIN VOUT 0 VREF IBIAS ldo_aon

* Each case sets these parameters; a time past the end leaves its event out.
.param tv=5u tr=10u tib=5u tref=5u tloss=1 tdip=1 edge=1u cl=100p il=0
* VIN rises from 0 to {vdd} in tr, and dips to 1.0 V for 50 us with edges of edge
vin VIN 0 pwl(0 0 {tv} 0 {tv+tr} {vdd} {tdip} {vdd} {tdip+edge} 1.0 {tdip+edge+50u} 1.0 {tdip+2*edge+50u} {vdd})
* VREF and IBIAS arrive with 1 us edges; IBIAS is lost for 100 us at tloss
vref VREF 0 pwl(0 0 {tref} 0 {tref+1u} 0.6)
ibias 0 IBIAS pwl(0 0 {tib} 0 {tib+1u} {ibias} {tloss} {ibias} {tloss+1u} 0 {tloss+100u} 0 {tloss+101u} {ibias})
cload VOUT 0 {cl}
iload VOUT 0 {il}

* Every case starts from zero (uic), so no operating point is solved. KLU, ngspice's sparse solver, halved
* a run on the extracted top cell with the same peaks; on operating points it failed to converge there. It
* also stops a case now and then on a time step too small at a divider node of under 1 fF while VOUT leaves
* 0 V, and benches/powerup.py then runs that case again alone on the default solver.
.option klu

.control
* The cases of the short form, a column each, as python3 benches/powerup.py --deck short writes them.
* order: the digits give the arrival of VIN (1), IBIAS (2) and VREF (3), first to last.
* cases-begin
compose c_order values 123 123 132 132 213 213 231 231 312 312 321 321 213 213 231 231 321 321 123
compose c_tv values 5e-06 5e-06 5e-06 5e-06 2.6e-05 2.6e-05 4.7e-05 4.7e-05 2.6e-05 2.6e-05 4.7e-05 4.7e-05 2.6e-05 2.6e-05 4.7e-05 4.7e-05 4.7e-05 4.7e-05 5e-06
compose c_tr values 1e-05 0.001 1e-05 0.001 1e-05 0.001 1e-05 0.001 1e-05 0.001 1e-05 0.001 3e-05 0.0001 3e-05 0.0001 3e-05 0.0001 1e-05
compose c_tib values 3.5e-05 0.001025 5.6e-05 0.001046 5e-06 5e-06 5e-06 5e-06 5.6e-05 0.001046 2.6e-05 2.6e-05 5e-06 5e-06 5e-06 5e-06 2.6e-05 2.6e-05 3.5e-05
compose c_tref values 5.6e-05 0.001046 3.5e-05 0.001025 5.6e-05 0.001046 2.6e-05 2.6e-05 5e-06 5e-06 5e-06 5e-06 7.6e-05 0.000146 2.6e-05 2.6e-05 5e-06 5e-06 5.6e-05
compose c_tloss values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0.000727
compose c_tdip values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose c_edge values 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06 1e-06
compose c_cl values 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10
compose c_il values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose c_tstop values 0.000727 0.001717 0.000727 0.001717 0.000727 0.001717 0.000727 0.001717 0.000727 0.001717 0.000727 0.001717 0.000747 0.000817 0.000747 0.000817 0.000747 0.000817 0.001479
* cases-end
let cases = length(c_tv)
echo "powerup: $&cases cases"
let k = 0
while k < cases
  let p = c_tv[k]
  alterparam tv = $&p
  let p = c_tr[k]
  alterparam tr = $&p
  let p = c_tib[k]
  alterparam tib = $&p
  let p = c_tref[k]
  alterparam tref = $&p
  let p = c_tloss[k]
  alterparam tloss = $&p
  let p = c_tdip[k]
  alterparam tdip = $&p
  let p = c_edge[k]
  alterparam edge = $&p
  let p = c_cl[k]
  alterparam cl = $&p
  let p = c_il[k]
  alterparam il = $&p
  reset
  let tstop = c_tstop[k]
  * A largest step of 0.5 us. At 1 us the highest VOUT of one case read 17 mV high on the schematic (1256.5
  * against 1239.0 mV at 0.5 us and 1237.4 mV at 0.2 us; mos_fs, 125 degC, 3.6 V, 100 nA, order 231).
  tran 0.5u $&tstop uic
  let peak_mv = maximum(v(VOUT)) * 1e3
  let end = time[length(time) - 1]
  let order = c_order[k]
  echo "powerup: case $&k order $&order end $&end tstop $&tstop peak_mv $&peak_mv"
  destroy all
  let k = k + 1
end
.endc
.end
