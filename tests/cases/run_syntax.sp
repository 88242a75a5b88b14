capacitor with an unknown parameter
V1 in 0 1
R1 in out 1k
C1 out 0 1p garbage=3
.tran 10p 1n
.measure tran vout find v(out) at=0.5n
.end
