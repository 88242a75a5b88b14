current source that flips on its own output
V1 in 0 PULSE(0 1 1n 1p 1p 1n 2n)
B1 out 0 I = (v(out) > 0.5) ? -1e3*v(out)*v(in) : 1e3*(1-v(out))*v(in)
C1 out 0 1f
R1 out 0 1meg
.options itl4=2 reltol=1e-9
.control
tran 1p 10n
meas tran vout find v(out) at=5n
print vout
.endc
.end
