* shard leakage {cell} state {state} corner {corner} solution {solution}
.include {model}
.include cell.sp
{corner_part}
{input_sources}
xdut {ports} {cell}
{nodeset}
.control
op
let supply_current = -vdd#branch
print supply_current
* power from the supply and from every input held high, by the sources' branch currents
let source_power = {power_sum}
print source_power
* The sources' branch currents pass through sub-ohm parasitic resistors and are not resolved at
* picoamperes, so leakage is summed over the devices from their terminal voltages and currents.
{device_power}
print leakage_power
{output_prints}
.endc
.end
