Nouqad model characterisation: the core driven at its tanks in quadrature
* The tank inductors are left out: the sources stand for them and the oscillation, and the
* current into i_p gives the large-signal admittance of one side as the model's tank sees it.
.include @HEADER@
.include @CELLS@
.include @ROOT@/circuit/inductor.spice
.include @ROOT@/circuit/wires.spice
.include @ROOT@/benches/mixer_load.spice
.include @ROOT@/benches/harness.spice

* supply, reference and control
vsupply vdd 0 {vdd}
xreference vdd iref reference_current
vcontrol vcont 0 0.9

* tank drive about vdd, each point sets the sines
vtank tank_dc 0 {vdd}
vdrive_ip i_p tank_dc dc 0 sin(0 0.35 2g 0 0 0)
vdrive_in i_n tank_dc dc 0 sin(0 -0.35 2g 0 0 0)
vdrive_qp q_p tank_dc dc 0 sin(0 0.35 2g 0 0 -90)
vdrive_qn q_n tank_dc dc 0 sin(0 -0.35 2g 0 0 -90)

* the core with what hangs on its tanks in the oscillator
xcore i_p i_n q_p q_n x y z vcont iref 0 nbias cbias vdd 0 nouqad_core
xcoupling x y z coupling_inductors
xbuf_i i_p i_n out_ip out_in nbias cbias vdd 0 nouqad_buffer
xbuf_q q_p q_n out_qp out_qn nbias cbias vdd 0 nouqad_buffer
xwires i_p i_n q_p q_n out_ip out_in out_qp out_qn 0 wires_top
xloads out_ip out_in out_qp out_qn 0 mixer_loads

* currents that push a varactor group's gates off their tap, set by each point
@SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end
