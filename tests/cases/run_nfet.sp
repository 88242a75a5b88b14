single kit nfet at full bias
.include MODEL_CARD
Vd d 0 0.7
Vg g 0 0.7
Nm1 d g 0 0 nmos_rvt L=2e-08 nfin=3
.control
op
let id = -i(Vd)
print id
.endc
.end
