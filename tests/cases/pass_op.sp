* one sg13_hv_pmos finger of 10 um at the pass device's sizing point
.lib cornerMOShv.lib mos_ss
.temp 125

vs s 0 1.8
vd d 0 1.2
vg g 0 0.2
xm d g s s sg13_hv_pmos w=10u l=0.45u ng=1

.control
op
let id = i(vd)
let id_per_um = i(vd) / 10
print id
print id_per_um
.endc
.end
