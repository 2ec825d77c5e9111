* resistor divider of 1k over 3k, its top swept 0 to 2 V in 0.5 V steps, written as an ascii raw file
v1 top 0 0
r1 top mid 1k
r2 mid 0 3k

.control
dc v1 0 2 0.5
set filetype=ascii
write sweep.raw
.endc
.end
