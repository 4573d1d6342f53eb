Nouqad startup bench: time to quadrature from a supply ramp and from a kicked even mode
.include circuit/nouqad.spice
.include circuit/nouqad_core.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice
.include benches/harness.spice

* supply and reference
* The ramp run raises them and the control from zero, starting at 2 ns, the supply through its own
* resistance.
.param ramp=1
vsupply vdd_source 0 pwl(0 {vdd*(1-ramp)} 2n {vdd*(1-ramp)} 12n {vdd})
rsupply vdd_source vdd 0.05
xreference vdd iref reference_current ramp={ramp}

vcontrol control_source 0 pwl(0 {vcont*(1-ramp)} 2n {vcont*(1-ramp)} 12n {vcont})
xfilter control_source vcont control_filter
* inductors off their values: all six together, as on one die, and each kind on its own for studies
.param inductor_scale=1 tank_scale=1 coupling_scale=1
* the two halves of nouqad, placed here so that the device voltages can be probed in the core
xcore i_p i_n q_p q_n x y z vcont iref 0 nbias cbias vdd 0 nouqad_core
xaround i_p i_n q_p q_n x y z out_ip out_in out_qp out_qn nbias cbias vdd 0 nouqad_around
+ tank_scale={inductor_scale*tank_scale} coupling_scale={inductor_scale*coupling_scale}
* the sequence detector's input stages, the buffers' real load, without the rest of the detector
xinput_i out_ip out_in detect_ip detect_in nbias cbias vdd 0 seq_input
xinput_q out_qp out_qn detect_qp detect_qn nbias cbias vdd 0 seq_input
xloads out_ip out_in out_qp out_qn 0 mixer_loads

* noise, shared until t_kick
* In the kicked run the I and Q tanks see the same two noise currents until 50 ns and then
* independent ones. The ramp run has independent noise throughout.
.param amplitude=3.9u kick=50n
vshared_p shared_p 0 dc 0 trrandom(2 20p 0 1 0)
vshared_n shared_n 0 dc 0 trrandom(2 20p 0 1 0)
vown_ip own_ip 0 dc 0 trrandom(2 20p 0 1 0)
vown_in own_in 0 dc 0 trrandom(2 20p 0 1 0)
vown_qp own_qp 0 dc 0 trrandom(2 20p 0 1 0)
vown_qn own_qn 0 dc 0 trrandom(2 20p 0 1 0)
vshare share 0 pwl(0 {1-ramp} {kick} {1-ramp} {kick+20p} 0)
bnoise_ip i_p 0 i = {amplitude} * (v(share) * v(shared_p) + (1 - v(share)) * v(own_ip))
bnoise_in i_n 0 i = {amplitude} * (v(share) * v(shared_n) + (1 - v(share)) * v(own_in))
bnoise_qp q_p 0 i = {amplitude} * (v(share) * v(shared_p) + (1 - v(share)) * v(own_qp))
bnoise_qn q_n 0 i = {amplitude} * (v(share) * v(shared_n) + (1 - v(share)) * v(own_qn))

* even-mode hold, released at t_kick
* Shared noise alone does not hold the even mode, because on the drawn core the odd mode grows
* out of it within about 20 ns. Until t_kick, 100 ohm ties i_p to q_p and i_n to q_n. The tie
* carries nothing in the even mode and damps any I/Q difference about ten times faster than the
* odd mode grows, with no frequency to set. Its conductance falls to zero over the 5 ns before
* the kick, so nothing is switched and the tanks are free from t_kick on.
.param tie=10m fade=5n
vhold hold 0 pwl(0 {1-ramp} {kick-fade} {1-ramp} {kick} 0)
btie_p i_p q_p i = {tie} * v(hold) * (v(i_p) - v(q_p))
btie_n i_n q_n i = {tie} * v(hold) * (v(i_n) - v(q_n))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not turn into a transient one.
optran 1 1 1 0 10u 0

foreach start ramp kick
  strcmp other "$start" "ramp"
  if $other = 0
    alterparam ramp=1
  else
    alterparam ramp=0
  end
  reset
  * The ramp run lasts longer, because the gate taps settle with about 110 ns after the ramp.
  if $other = 0
    tran 5p 400n 0 5p
  else
    tran 5p 300n 0 5p
  end
  let out_ip = v(out_ip)
  let out_in = v(out_in)
  let out_qp = v(out_qp)
  let out_qn = v(out_qn)
  let i_p = v(i_p)
  let i_n = v(i_n)
  let q_p = v(q_p)
  let q_n = v(q_n)
  let vdev_pair_gs = v(i_n) - v(xcore.source_i)
  let vdev_pair_gd = v(i_n) - v(i_p)
  let vdev_pair_ds = v(i_p) - v(xcore.source_i)
  let vdev_varactor_low_gc = v(xcore.xcore_i.xbank_p.gl) - v(vcont)
  let vdev_varactor_low_gw = v(xcore.xcore_i.xbank_p.gl) - v(vdd)
  let vdev_varactor_high_gc = v(xcore.xcore_i.xbank_p.gh) - v(vcont)
  let vdev_varactor_high_gw = v(xcore.xcore_i.xbank_p.gh) - v(vdd)
  wrdata startup_$start out_ip out_in out_qp out_qn i_p i_n q_p q_n vdev_pair_gs vdev_pair_gd vdev_pair_ds vdev_varactor_low_gc vdev_varactor_low_gw vdev_varactor_high_gc vdev_varactor_high_gw
  destroy all
end
.endc
.end
