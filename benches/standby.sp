Nouqad standby bench: supply current with pd high after a supply ramp
.include circuit/nouqad.spice
.include circuit/nouqad_core.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice
.include benches/harness.spice

* supply, reference and pd
* The supply ramps from 2 to 12 ns through its own resistance, and pd, from the radio's CMOS on
* the same supply, rises with it. Every current that vdd delivers is counted, the reference
* mirror's output branch included.
vsupply vdd_source 0 pwl(0 0 2n 0 12n {vdd})
rsupply vdd_source vdd 0.05
xreference vdd iref reference_current ramp=1
vpd pd_source 0 pwl(0 0 2n 0 12n {vdd})
rpd pd_source pd 1k
* control at 0 V, where the varactor wells see the most reverse bias
vcontrol control_source 0 0
xfilter control_source vcont control_filter

xdut out_ip out_in out_qp out_qn seq vcont iref pd vdd 0 nouqad
cseq seq 0 30f
xloads out_ip out_in out_qp out_qn 0 mixer_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Gear integration, since the trapezoidal rule rings by several uA on the supply current once the
* steps grow long
option method=gear

tran 1n 40u 0 50n
let supply_current = -i(vsupply)
let supply = v(vdd)
let iref_pin = v(iref)
let seq = v(seq)
let i_p = v(xdut.i_p)
let i_n = v(xdut.i_n)
let q_p = v(xdut.q_p)
let q_n = v(xdut.q_n)
wrdata standby supply_current supply iref_pin seq i_p i_n q_p q_n
rusage time
.endc
.end
