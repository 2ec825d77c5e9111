* power stage with nothing driving the pass gate, VIN rising from 0 to 3.6 V
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../designs/pass_pmos.spice
.include ../../designs/cap_cc.spice
.include ../../designs/cap_out.spice
.include ../../designs/fb_divider.spice
.temp -40

vin vin 0 pwl(0 0 100u 3.6)
xpass vin vout pg vin pass_pmos
xcc vout pg cap_cc
xcout vout 0 cap_out
xdiv vout fb 0 fb_divider
cload vout 0 100p

.control
tran 100n 300u uic
meas tran vout_peak max v(vout)
meas tran pg_end find v(pg) at=300u
meas tran vin_end find v(vin) at=300u
.endc
.end
