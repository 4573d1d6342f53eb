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
* ammeter at the control pin, ahead of the core and after the filter capacitor
vsense vcont vcont_pin 0
* the two halves of nouqad, placed here so that the device voltages can be probed in the core
xcore i_p i_n q_p q_n x y z vcont_pin iref 0 nbias cbias vdd 0 nouqad_core
xaround i_p i_n q_p q_n x y z out_ip out_in out_qp out_qn nbias cbias vdd 0 nouqad_around
xdetect out_ip out_in out_qp out_qn seq 0 nbias cbias vdd 0 seq_detect
* a CMOS gate and its wire on seq
cseq seq 0 30f
xloads out_ip out_in out_qp out_qn 0 mixer_loads
xnoise i_p i_n q_p q_n 0 tank_noise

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
  let vdev_pair_gs = v(i_n) - v(xcore.source_i)
  let vdev_pair_gd = v(i_n) - v(i_p)
  let vdev_pair_ds = v(i_p) - v(xcore.source_i)
  let vdev_varactor_low_gc = v(xcore.xcore_i.xbank_p.gl) - v(vcont)
  let vdev_varactor_low_gw = v(xcore.xcore_i.xbank_p.gl) - v(vdd)
  let vdev_varactor_high_gc = v(xcore.xcore_i.xbank_p.gh) - v(vcont)
  let vdev_varactor_high_gw = v(xcore.xcore_i.xbank_p.gh) - v(vdd)
  let out_ip = v(out_ip)
  let out_in = v(out_in)
  let out_qp = v(out_qp)
  let out_qn = v(out_qn)
  let i_p = v(i_p)
  let i_n = v(i_n)
  let q_p = v(q_p)
  let q_n = v(q_n)
  let control = v(vcont)
  let control_current = i(vsense)
  let iref_pin = v(iref)
  let seq = v(seq)
  let supply = v(vdd)
  wrdata tune_v$level out_ip out_in out_qp out_qn i_p i_n q_p q_n psupply control control_current iref_pin seq supply vdev_pair_gs vdev_pair_gd vdev_pair_ds vdev_varactor_low_gc vdev_varactor_low_gw vdev_varactor_high_gc vdev_varactor_high_gw
  destroy all
end
rusage time
.endc
.end
