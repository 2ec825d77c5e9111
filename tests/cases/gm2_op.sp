* gm2, its source and its shunt MNX in the operating point at 1 mA, in nA
xdut VIN VOUT 0 VREF IBIAS ldo_aon

vin VIN 0 {vdd}
vref VREF 0 0.6
ibias VIN IBIAS {ibias}
iload VOUT 0 1m
cload VOUT 0 100p

* From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
.nodeset v(VOUT)=1.2

.control
op
let mn4_na = @n.xdut.xacc.xmn4.nsg13_hv_nmos[ids] * 1e9
let mp5_na = @n.xdut.xacc.xmp5.nsg13_hv_pmos[ids] * 1e9
let mnx_na = @n.xdut.xacc.xmnx_1.nsg13_hv_nmos[ids] * 1e9
let vout_mv = v(VOUT) * 1e3
echo "mn4 = $&mn4_na"
echo "mp5 = $&mp5_na"
echo "mnx = $&mnx_na"
echo "vout = $&vout_mv"
.endc
.end
