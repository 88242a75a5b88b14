# yosys -c yosys/map.tcl, with LIBERTY naming the library and NETLIST the JSON to write
yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set design [file join [file dirname [file normalize [info script]]] .. tests cases add4.v]

read_verilog $design
synth -top add4

# no dfflibmap, as add4 holds no flip-flop
# the classic mapper is used because ABC's default &nf crashes on a library with AOI22 and no buffer
abc -liberty $liberty -script {+strash;dretime;map}
opt_clean -purge

file mkdir [file dirname $netlist]
write_json $netlist
