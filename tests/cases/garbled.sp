* Broken netlists for the reader's error messages; the line numbers are checked by tests.
.subckt PM_FEWNODES%A vss 1 2
r1 1 2 10
.ends

.subckt FEWNODES VSS VDD A Y
x_PM_FEWNODES%A vss A N_M0_g PM_FEWNODES%A
M0 Y N_M0_g VSS nmos_rvt L=2e-08 nfin=3 $X=0.1
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
.ends

.subckt UNDEFPM VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_UNDEFPM%Y vss Y N_M0_d
+ PM_UNDEFPM%Y
.ends

.subckt BADVALUE VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
cc_1 Y A 0.0025q
.ends

.subckt PM_PORTCOUNT%A vss 1 2
r1 1 2 10
.ends
.subckt PORTCOUNT VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_PORTCOUNT%A vss A N_1 N_2 PM_PORTCOUNT%A
.ends

* the last cell never ends
.subckt UNTERM VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
