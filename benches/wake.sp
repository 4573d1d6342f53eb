Nouqad wake bench: time to quadrature after pd falls with the supply up, seq, and the device voltages
.include circuit/nouqad.spice
.include circuit/nouqad_core.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice
.include benches/harness.spice

xsupply vdd supply level={vdd}
xreference vdd iref reference_current
vcontrol control_source 0 {vcont}
xfilter control_source vcont control_filter

* power-down input
* The radio's CMOS driver, 1 kohm with a 100 ps edge, releases pd at 5 ns. The operating point is
* the power-down state, with the taps on their keep-alive.
.param release=5n
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpd pd_source pd 1k

* the blocks of nouqad, placed here so that the device voltages can be probed in the core
xcore i_p i_n q_p q_n x y z vcont iref pd nbias cbias vdd 0 nouqad_core
xaround i_p i_n q_p q_n x y z out_ip out_in out_qp out_qn nbias cbias vdd 0 nouqad_around
xdetect out_ip out_in out_qp out_qn seq pd nbias cbias vdd 0 seq_detect
cseq seq 0 30f
xloads out_ip out_in out_qp out_qn 0 mixer_loads
xnoise i_p i_n q_p q_n 0 tank_noise

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not turn into a transient one.
optran 1 1 1 0 10u 0

tran 5p 300n 0 5p
let out_ip = v(out_ip)
let out_in = v(out_in)
let out_qp = v(out_qp)
let out_qn = v(out_qn)
let i_p = v(i_p)
let i_n = v(i_n)
let q_p = v(q_p)
let q_n = v(q_n)
let seq = v(seq)
let supply = v(vdd)
let pd = v(pd)
let vdev_pair_gs = v(i_n) - v(xcore.source_i)
let vdev_pair_gd = v(i_n) - v(i_p)
let vdev_pair_ds = v(i_p) - v(xcore.source_i)
let vdev_varactor_low_gc = v(xcore.xcore_i.xbank_p.gl) - v(vcont)
let vdev_varactor_low_gw = v(xcore.xcore_i.xbank_p.gl) - v(vdd)
let vdev_varactor_high_gc = v(xcore.xcore_i.xbank_p.gh) - v(vcont)
let vdev_varactor_high_gw = v(xcore.xcore_i.xbank_p.gh) - v(vdd)
wrdata wake out_ip out_in out_qp out_qn i_p i_n q_p q_n seq supply pd vdev_pair_gs vdev_pair_gd vdev_pair_ds vdev_varactor_low_gc vdev_varactor_low_gw vdev_varactor_high_gc vdev_varactor_high_gw
rusage time
.endc
.end
