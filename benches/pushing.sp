Nouqad pushing bench: frequency at two supplies 20 mV apart, control 0, 0.9, 1.2, 1.5 and 1.8 V
.include circuit/nouqad.spice
.include circuit/nouqad_core.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice
.include benches/harness.spice
.include benches/nouqad_inputs.spice

* supply step
* vstep sits in series with the bench supply, so the two runs of a control lie 10 mV either
* side of the corner's vdd.
xsupply supply_nominal supply level={vdd}
vstep vdd supply_nominal 0
xreference vdd iref reference_current
vcontrol control_source 0 0
xfilter control_source vcont control_filter
xdut out_ip out_in out_qp out_qn vcont iref 0 vdd 0 nouqad_inputs
xloads out_ip out_in out_qp out_qn 0 mixer_loads
xnoise xdut.i_p xdut.i_n xdut.q_p xdut.q_n 0 tank_noise

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not turn into a transient one.
optran 1 1 1 0 10u 0

* The difference of the two runs settles within about 30 ns, long before the frequencies do, and
* the measurement reads it over the last two spans of 40 periods.
foreach level 0 0.9 1.2 1.5 1.8
  alter vcontrol dc = $level
  foreach step -0.01 0.01
    alter vstep dc = $step
    tran 5p 120n 60n 5p
    let i_p = v(xdut.i_p)
    let i_n = v(xdut.i_n)
    let q_p = v(xdut.q_p)
    let q_n = v(xdut.q_n)
    let supply = v(vdd)
    let control = v(vcont)
    wrdata pushing_v{$level}_s{$step} i_p i_n q_p q_n supply control
    destroy all
  end
end
rusage time
.endc
.end
