* shard leakage {cell} state {state} corner {corner}
.include {model}
.include cell.sp
{corner_part}
{input_sources}
xdut {ports} {cell}
.control
op
let supply_current = -vdd#branch
print supply_current
{output_prints}
.endc
.end
