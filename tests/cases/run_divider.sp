resistive divider at its operating point
.param rtop=1k
V1 in 0 1
R1 in out {rtop}
R2 out 0 1k
.control
op
print v(out)
.endc
.end
