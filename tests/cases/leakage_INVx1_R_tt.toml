# Generated file, do not edit. leakage_power of the job "INVx1_ASAP7_75t_R leakage A=0 at tt"
# (0.70 V, 25 C, TT, solver options klu itl1=2000, summed over the devices), in watts, as the run
# cache's result.json holds it.
# Run: make lib CELLS=tests/cases/full_cells.txt SAMPLE=full
# Commit: c51e5d9, run on 2026-12-20 with ngspice-45
# Copied by: jq -r .values.leakage_power build/runs/80c3aeec632237d08fc86980/result.json
cell = "INVx1_ASAP7_75t_R"
state = "A=0"
leakage_power = 3.540547e-11
