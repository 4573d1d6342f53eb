Nouqad tune bench: frequency, amplitude, phase and power at control 0, 0.45, 0.9, 1.35 and 1.8 V
.include circuit/nouqad.spice
.include circuit/nouqad_core.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice
.include benches/harness.spice

xsupply vdd supply level={vdd}
xreference vdd iref reference_current
vcontrol control_source 0 0
xfilter control_source vcont control_filter
xdut out_ip out_in out_qp out_qn vcont iref vdd 0 nouqad
xloads out_ip out_in out_qp out_qn 0 mixer_loads
xnoise xdut.i_p xdut.i_n xdut.q_p xdut.q_n 0 tank_noise

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not turn into a transient one.
optran 1 1 1 0 10u 0

foreach level 0 0.45 0.9 1.35 1.8
  alter vcontrol dc = $level
  tran 5p 200n 0 5p
  let psupply = -v(xsupply.vdd_source) * i(v.xsupply.vsupply)
  let vdev_pair_gs = v(xdut.i_n) - v(xdut.xcore.source_i)
  let vdev_pair_gd = v(xdut.i_n) - v(xdut.i_p)
  let vdev_pair_ds = v(xdut.i_p) - v(xdut.xcore.source_i)
  let vdev_varactor_low_gc = v(xdut.xcore.xcore_i.xbank_p.gl) - v(vcont)
  let vdev_varactor_low_gw = v(xdut.xcore.xcore_i.xbank_p.gl) - v(vdd)
  let vdev_varactor_high_gc = v(xdut.xcore.xcore_i.xbank_p.gh) - v(vcont)
  let vdev_varactor_high_gw = v(xdut.xcore.xcore_i.xbank_p.gh) - v(vdd)
  let out_ip = v(out_ip)
  let out_in = v(out_in)
  let out_qp = v(out_qp)
  let out_qn = v(out_qn)
  let i_p = v(xdut.i_p)
  let i_n = v(xdut.i_n)
  let q_p = v(xdut.q_p)
  let q_n = v(xdut.q_n)
  wrdata tune_v$level out_ip out_in out_qp out_qn i_p i_n q_p q_n psupply vdev_pair_gs vdev_pair_gd vdev_pair_ds vdev_varactor_low_gc vdev_varactor_low_gw vdev_varactor_high_gc vdev_varactor_high_gw
  destroy all
end
rusage time
.endc
.end
