# Generated file, do not edit. leakage_power of the job "INVx1_ASAP7_75t_R leakage A=0 at tt"
# (0.70 V, 25 C, TT, the first solution under klu itl1=2000 on the netlist with the resistance
# floor, summed over the devices), in watts, as the run cache's result.json holds it.
# Run: make lib CELLS=tests/cases/full_cells.txt SAMPLE=full at commit 9903732 on 2026-12-22 with
# ngspice-45, which read this result from the run cache
# Copied by: jq -r .values.leakage_power build/runs/bb2203674a6d2e86c66ed7a3/result.json
cell = "INVx1_ASAP7_75t_R"
state = "A=0"
leakage_power = 3.540547e-11
