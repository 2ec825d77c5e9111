* deck with lines that are no SPICE
r1 a
x1 a b ]] (( no such thing
.control
op
.endc
.end
