* two voltage sources of different values in parallel: no operating point exists
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
op
print v(a)
.endc
.end
