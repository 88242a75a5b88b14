rc step with a crossing that never comes
.include MODEL_CARD
.include cell.sp
V1 in 0 PWL(0 0 1n 0 1.01n 1)
X1 in out rc_cell
.tran 10p 10n
.measure tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.measure tran tover trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.end
