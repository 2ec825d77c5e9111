* blocks: quiescent current of each block at no load, against the sizer's prediction
* Devices are probed by their schematic names, so this bench runs with signoff sim --schematic only.
xdut VIN VOUT 0 VREF IBIAS ldo_aon

vin VIN 0 {vdd}
vref VREF 0 0.6
ibias VIN IBIAS {ibias}

* From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
.nodeset v(VOUT)=1.2

.control
op
let bias = @ibias[current] + @n.xdut.xbias.xmp0.nsg13_hv_pmos[ids] + @n.xdut.xbias.xmn2.nsg13_hv_nmos[ids]
let fast = @n.xdut.xfast.xmp1.nsg13_hv_pmos[ids] + @n.xdut.xfast.xmp4.nsg13_hv_pmos[ids] + @n.xdut.xfast.xmp5.nsg13_hv_pmos[ids]
let accurate = @n.xdut.xacc.xmp1.nsg13_hv_pmos[ids] + @n.xdut.xacc.xmp2.nsg13_hv_pmos[ids] + @n.xdut.xacc.xmp5.nsg13_hv_pmos[ids]
* The hold, released: every current its devices draw from VIN, and what VREF gives it
let hold = @n.xdut.xbias.xmpl.nsg13_hv_pmos[ids] + @n.xdut.xbias.xmpg.nsg13_hv_pmos[ids] + @n.xdut.xbias.xmi1p.nsg13_hv_pmos[ids] + @n.xdut.xbias.xma1p.nsg13_hv_pmos[ids] + @n.xdut.xbias.xma2p.nsg13_hv_pmos[ids] + @n.xdut.xbias.xmi2p.nsg13_hv_pmos[ids] + @n.xdut.xbias.xmpu.nsg13_hv_pmos[ids] + @n.xdut.xbias.xmpss.nsg13_hv_pmos[ids] + @n.xdut.xbias.xmpt1.nsg13_hv_pmos[ids] + @n.xdut.xbias.xmpt2.nsg13_hv_pmos[ids] + abs(i(vref))
let whole = -i(vin)
let bias_ua = bias * 1e6
let fast_ua = fast * 1e6
let accurate_ua = accurate * 1e6
let whole_ua = whole * 1e6
echo "iq_bias = $&bias_ua"
echo "iq_fast_path = $&fast_ua"
echo "iq_accurate_path = $&accurate_ua"
echo "iq_regulator = $&whole_ua"
let hold_na = hold * 1e9
echo "iq_hold = $&hold_na"
.endc
.end
