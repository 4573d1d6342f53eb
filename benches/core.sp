Nouqad core bench: I/Q phase at the tanks of the core alone, lumped inductors, no buffers
.include circuit/nouqad_core.spice
.include circuit/inductor.spice
.include benches/harness.spice

xsupply vdd supply level={vdd}
xreference vdd iref reference_current
vcontrol control_source 0 0.9
xfilter control_source vcont control_filter
xdut i_p i_n q_p q_n x y z vcont iref 0 nbias cbias vdd 0 nouqad_core

* tank and coupling inductors
xlt_ip vdd i_p inductor l=1.5n f=2g
xlt_in vdd i_n inductor l=1.5n f=2g
xlt_qp vdd q_p inductor l=1.5n f=2g
xlt_qn vdd q_n inductor l=1.5n f=2g
xcoupling x y z coupling_inductors

xnoise i_p i_n q_p q_n 0 tank_noise

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not turn into a transient one.
optran 1 1 1 0 10u 0

tran 5p 200n 0 5p
wrdata core.dat i_p i_n q_p q_n
.endc
.end
