# Generated file, do not edit. leakage_power of the job "INVx1_ASAP7_75t_R leakage A=0 at tt"
# (0.70 V, 25 C, TT, solver options klu itl1=2000), in watts, as the run cache's result.json holds it.
# Run: make lib CELLS=tests/cases/full_cells.txt SAMPLE=full
# Commit: a033ab2, run on 2026-12-20 with ngspice-45
# Copied by: jq -r .values.leakage_power build/runs/0f925f9eb80821a6fa651e02/result.json
cell = "INVx1_ASAP7_75t_R"
state = "A=0"
leakage_power = 3.543832e-11
