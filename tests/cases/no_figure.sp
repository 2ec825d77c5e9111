* resistor pair that prints vmid but no imid
v1 top 0 1
r1 top mid 1k
r2 mid 0 1k

.control
op
let vmid = v(mid)
print vmid
.endc
.end
