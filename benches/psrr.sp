* psrr: rejection of VIN at 1 kHz, at 10 uA, 1 mA and 2 mA
xdut VIN VOUT 0 VREF IBIAS ldo_aon

vin VIN 0 dc {vdd} ac 1
vref VREF 0 0.6
ibias VIN IBIAS {ibias}
iload VOUT 0 10u
cload VOUT 0 {cload}

* From scratch the operating point can stall in the nodes of 100 nA; this starts it at the target.
.nodeset v(VOUT)=1.2

.control
foreach load 10u 1m 2m
  alter iload dc = $load
  ac lin 1 1k 1k
  let psrr_db = -db(v(VOUT))
  echo "psrr_1k = $&psrr_db"
  destroy all
end
.endc
.end
