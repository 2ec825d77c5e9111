* emitted fb_divider between 1.2 V and ground
.lib cornerRES.lib res_typ
.include fb_divider.spice
.temp 27

vtop top 0 1.2
xdiv top fb 0 fb_divider

.control
op
let vfb = v(fb)
let itop = -i(vtop)
print vfb
print itop
.endc
.end
