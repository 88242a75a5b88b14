# Generated file, do not edit. leakage_power of the job "INVx1_ASAP7_75t_R leakage A=0 at tt"
# (0.70 V, 25 C, TT, solver options klu itl1=500), in watts, as the run cache's result.json holds it.
# Run: make lib JOBS=2 CELLS=<list of INVx1, NAND2xp5, AOI22xp5 and A2O1A1Ixp33, flavour R>
# Commit: 3bfdaaa044a373195fb35202e9ff3d5dd1391f67, run on 2026-12-20 with ngspice-45
# Copied by: jq -r .values.leakage_power build/runs/6fe1d0ea85e25d6efa3c1b1d/result.json
cell = "INVx1_ASAP7_75t_R"
state = "A=0"
leakage_power = 3.543832e-11
