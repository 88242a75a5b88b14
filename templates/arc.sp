* shard arc {cell} pin {pin} side {side} slew {slew_ps} ps load {load_ff} fF corner {corner}
.include {model}
.include cell.sp
{corner_part}
{side_sources}
vin {pin} 0 pwl({input_rise})
xdut {ports} {cell}
cload {output} 0 {load_ff}f
{nodeset}

* supply charge as the simulator integrates it, 1 V a pC: the trapezoids of i(vdd) over the
* printed points put 0.06 % on the charge of BUFx4_R into 184.32 fF at twice the time-step rule,
* 7 % of its internal energy; no current before the transient
bsupply 0 supply_q i=i(vdd)*(time>0 ? 1 : 0)
csupply supply_q 0 1e-12
rsupply supply_q 0 1e15

* Each edge starts from the operating point of its own input state, in a run of its own, so no
* node keeps a charge that an earlier edge left on it. flip moves the nodesets to the second
* state, and reset makes it take effect. The step count bounds a run whose time step collapses,
* and is given again because reset drops it.
.control
stop after {max_steps}
tran {t_step}p {t_end_first}p 0 {t_max}p
meas tran delay_first trig v({pin}) val={in_first_v} rise=1 targ v({output}) val={out_first_v} {out_first}=1
meas tran slew_first trig v({output}) val={first_from_v} {out_first}=1 targ v({output}) val={first_to_v} {out_first}=1
meas tran supply_q_start_first find v(supply_q) at={t_edge}p
meas tran supply_q_end_first find v(supply_q) at={t_stop_first}p
meas tran pin_charge_first integ i(vin) from={t_edge}p to={t_stop_first}p
meas tran supply_start_first find i(vdd) at={t_edge}p
meas tran pin_start_first find v({pin}) at={t_edge}p
meas tran pin_end_first find v({pin}) at={t_stop_first}p
meas tran out_start_first find v({output}) at={t_edge}p
meas tran out_end_first find v({output}) at={t_stop_first}p
rusage time

alterparam flip=1
reset
stop after {max_steps}
alter @vin[pwl] = [ {input_fall} ]
tran {t_step}p {t_end_second}p 0 {t_max}p
meas tran delay_second trig v({pin}) val={in_second_v} fall=1 targ v({output}) val={out_second_v} {out_second}=1
meas tran slew_second trig v({output}) val={second_from_v} {out_second}=1 targ v({output}) val={second_to_v} {out_second}=1
meas tran supply_q_start_second find v(supply_q) at={t_edge}p
meas tran supply_q_end_second find v(supply_q) at={t_stop_second}p
meas tran pin_charge_second integ i(vin) from={t_edge}p to={t_stop_second}p
meas tran supply_start_second find i(vdd) at={t_edge}p
meas tran pin_start_second find v({pin}) at={t_edge}p
meas tran pin_end_second find v({pin}) at={t_stop_second}p
meas tran out_start_second find v({output}) at={t_edge}p
meas tran out_end_second find v({output}) at={t_stop_second}p
rusage time
.endc
.end
