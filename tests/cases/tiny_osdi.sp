* The cell of tiny.sp as signoff writes a bench's cells: devices as OSDI instances (N), no W,
* lower-case parameter names. TINYBAD differs in one capacitor.

.subckt PM_TINYINV%A vss 5 2 3
c1 1 vss 0.0093f $X=0.072 $Y=0.135
r1 5 1 2.5 $w=1.3e-08 $l=1e-08 $layer=M1 $X=0.1 $Y=0.2
r2 1 2 1e-05
r3 1 3 14.6259 $w=2.1e-08
.ends

.subckt PM_TINYINV%Y vss 9 4 6
c1 4 vss 0.02f
r1 9 4 0.154321 $layer=M1
r2 4 6 0.03
.ends

.subckt TINYINV VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027
NM1 N_M1_d N_M1_g vdd vdd pmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.162
x_PM_TINYINV%A vss A N_M0_g N_M1_g PM_TINYINV%A
x_PM_TINYINV%Y vss Y N_M0_d N_M1_d PM_TINYINV%Y
cc_1 N_M0_d N_M0_g 0.0025f $X=0.1 $Y=0.1
.ends

.subckt TINYBAD VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3
NM1 N_M1_d N_M1_g vdd vdd pmos_rvt l=2e-08 nfin=3
x_PM_TINYINV%A vss A N_M0_g N_M1_g PM_TINYINV%A
x_PM_TINYINV%Y vss Y N_M0_d N_M1_d PM_TINYINV%Y
cc_1 N_M0_d N_M0_g 0.0026f
.ends
