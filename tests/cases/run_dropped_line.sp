resistor without a value
V1 in 0 1
R1 in out
R2 out 0 1k
.tran 10p 1n
.measure tran vout find v(out) at=0.5n
.end
