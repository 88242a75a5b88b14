rc step measured in a control block past the end of the run
.include MODEL_CARD
.include cell.sp
V1 in 0 PWL(0 0 1n 0 1.01n 1)
X1 in out rc_cell
.control
tran 10p 10n
meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran late find v(out) at=20n
print tpd
.endc
.end
