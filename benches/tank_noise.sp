Nouqad tank noise bench: noise current density at the I tank, for the bench noise sources
.include circuit/nouqad_core.spice
.include circuit/inductor.spice
.include benches/harness.spice

xsupply vdd supply level={vdd}
xreference vdd iref reference_current
vcontrol control_source 0 0.9
xfilter control_source vcont control_filter
xcore i_p i_n q_p q_n x y z vcont iref 0 nbias cbias vdd 0 nouqad_core
xlt_ip vdd i_p inductor l=1.5n f=2g
xlt_in vdd i_n inductor l=1.5n f=2g
xlt_qp vdd q_p inductor l=1.5n f=2g
xlt_qn vdd q_n inductor l=1.5n f=2g
xcoupling x y z coupling_inductors
itest i_n i_p dc 0 ac 1

.control
set num_threads=1
optran 1 1 1 0 10u 0
noise v(i_p, i_n) itest lin 3 1.9g 2.1g
setplot noise1
let density = inoise_spectrum[1]
echo "tank_noise_a_per_rthz = $&density"
* Each of the bench's four grounded sources carries twice the differential density,
* and a source stepped every 20 ps has the density 2 step amplitude^2.
let amplitude = sqrt(density^2 / 20p)
echo "noise_source_amplitude_a = $&amplitude"
.endc
.end
