.subckt rc_cell a y
R1 a y {rval}
C1 y 0 1p
.ends
