* emitted cap_cc, cap_out and cap_cp driven by 1 V AC at 1 MHz
.lib cornerCAP.lib cap_typ
.include cap_cc.spice
.include cap_out.spice
.include cap_cp.spice

vcc plus_cc 0 dc 0 ac 1
xcc plus_cc 0 cap_cc
vout plus_out 0 dc 0 ac 1
xout plus_out 0 cap_out
vcp plus_cp 0 dc 0 ac 1
xcp plus_cp 0 cap_cp

.control
ac lin 1 1meg 1meg
let c_cc = abs(imag(i(vcc))) / (2 * pi * 1e6)
let c_out = abs(imag(i(vout))) / (2 * pi * 1e6)
let c_cp = abs(imag(i(vcp))) / (2 * pi * 1e6)
print c_cc
print c_out
print c_cp
.endc
.end
