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
* power from the supply and from every input held high, whose gate leakage the cell draws
let leakage_power = {power_sum}
print leakage_power
{output_prints}
.endc
.end
