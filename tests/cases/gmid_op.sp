* one operating point of a kit MOS device, to hold a gm/ID table against
.lib cornerMOShv.lib {corner}
.temp {temp}

vd d 0 {vd}
vg g 0 {vg}
vb b 0 {vb}
xm1 d g 0 b {device} w=5u l={length} ng=1

.control
op
let id = @n.xm1.n{device}[ids]
let gm = @n.xm1.n{device}[gm]
let gds = @n.xm1.n{device}[gds]
print id
print gm
print gds
.endc
.end
