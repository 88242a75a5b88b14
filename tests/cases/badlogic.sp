* Cells whose switch-level logic must be rejected.

* Y floats when A=0: no pull-up
.subckt FLOATY VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 VDD VDD VDD VDD pmos_rvt L=2e-08 nfin=3
.ends

* Y fights when A=0: the nmos is always on
.subckt FIGHT VSS VDD A Y
M0 Y VDD VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
.ends

* a ring through a NAND: oscillates when A=1
.subckt RING VSS VDD A Y
M0 n1 A x VSS nmos_rvt L=2e-08 nfin=3
M1 x n3 VSS VSS nmos_rvt L=2e-08 nfin=3
M2 n1 A VDD VDD pmos_rvt L=2e-08 nfin=3
M3 n1 n3 VDD VDD pmos_rvt L=2e-08 nfin=3
M4 n2 n1 VSS VSS nmos_rvt L=2e-08 nfin=3
M5 n2 n1 VDD VDD pmos_rvt L=2e-08 nfin=3
M6 n3 n2 VSS VSS nmos_rvt L=2e-08 nfin=3
M7 n3 n2 VDD VDD pmos_rvt L=2e-08 nfin=3
M8 Y n3 VSS VSS nmos_rvt L=2e-08 nfin=3
M9 Y n3 VDD VDD pmos_rvt L=2e-08 nfin=3
.ends
