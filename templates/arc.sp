* shard arc {cell} pin {pin} side {side} slew {slew_ps} ps load {load_ff} fF corner {corner}
.include {model}
.include cell.sp
{corner_part}
{side_sources}
vin {pin} 0 pwl({input})
xdut {ports} {cell}
cload {output} 0 {load_ff}f
{nodeset}

* the step count bounds a run whose time step collapses
.control
stop after {max_steps}
tran {t_step}p {t_end}p 0 {t_max}p
.endc

* delay and slew, first edge (input rises) then second edge (input falls)
.meas tran delay_first trig v({pin}) val={in_first_v} rise=1 targ v({output}) val={out_first_v} {out_first}=1
.meas tran delay_second trig v({pin}) val={in_second_v} fall=1 targ v({output}) val={out_second_v} {out_second}=1 td={t_fall}p
.meas tran slew_first trig v({output}) val={first_from_v} {out_first}=1 targ v({output}) val={first_to_v} {out_first}=1
.meas tran slew_second trig v({output}) val={second_from_v} {out_second}=1 td={t_fall}p targ v({output}) val={second_to_v} {out_second}=1 td={t_fall}p

* supply and pin charge over each edge window
.meas tran supply_charge_first integ i(vdd) from={t_rise}p to={t_fall}p
.meas tran supply_charge_second integ i(vdd) from={t_fall}p to={t_stop}p
.meas tran pin_charge_first integ i(vin) from={t_rise}p to={t_fall}p
.meas tran pin_charge_second integ i(vin) from={t_fall}p to={t_stop}p

* settled states for leakage and plausibility
.meas tran supply_start find i(vdd) at={t_rise}p
.meas tran supply_middle find i(vdd) at={t_fall}p
.meas tran supply_end find i(vdd) at={t_stop}p
.meas tran pin_start find v({pin}) at={t_rise}p
.meas tran pin_middle find v({pin}) at={t_fall}p
.meas tran pin_end find v({pin}) at={t_stop}p
.meas tran out_start find v({output}) at={t_rise}p
.meas tran out_middle find v({output}) at={t_fall}p
.meas tran out_end find v({output}) at={t_stop}p
.end
