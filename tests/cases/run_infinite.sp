value that overflows
V1 in 0 1
R1 in 0 1k
.control
op
let huge = 1e300*1e300
print huge
.endc
.end
