Nouqad sequence bench: seq against the sequence, each sequence brought up in turn
.include circuit/nouqad.spice
.include circuit/nouqad_core.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice
.include benches/harness.spice

xsupply vdd supply level={vdd}
xreference vdd iref reference_current
vcontrol control_source 0 {vcont}
xfilter control_source vcont control_filter
vpd pd 0 0
xdut out_ip out_in out_qp out_qn seq vcont iref pd vdd 0 nouqad
cseq seq 0 30f
xloads out_ip out_in out_qp out_qn 0 mixer_loads
xnoise xdut.i_p xdut.i_n xdut.q_p xdut.q_n 0 tank_noise

* sequence set by a burst
* Until 4 ns a 100 ohm tie across each tank holds both cores still, and its conductance falls to
* zero by the release at 5 ns. From the release, 1 mA bursts of four cycles at 2 GHz enter the I
* tank and, a quarter cycle later (lead = 1, I leads Q) or earlier (lead = -1), the Q tank. That
* is some 200 times the tank noise, so the sequence is the burst's and not the noise's. Without the
* tie the cores leave the operating point within 5 ns on their own.
.param lead=1 release=5n burst=2n kick=1m tie=10m
vhold hold 0 pwl(0 1 {release-1n} 1 {release} 0)
btie_i xdut.i_p xdut.i_n i = {tie} * v(hold) * (v(xdut.i_p) - v(xdut.i_n))
btie_q xdut.q_p xdut.q_n i = {tie} * v(hold) * (v(xdut.q_p) - v(xdut.q_n))
bburst_i xdut.i_n xdut.i_p i = {kick} * sin(2 * 3.14159265 * 2g * (time - {release})) * u(time - {release}) * u({release + burst} - time)
bburst_q xdut.q_n xdut.q_p i = {kick} * sin(2 * 3.14159265 * 2g * (time - {release}) - {lead} * 1.57079633) * u(time - {release}) * u({release + burst} - time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not turn into a transient one.
optran 1 1 1 0 10u 0

foreach sequence lead lag
  strcmp other "$sequence" "lead"
  if $other = 0
    alterparam lead=1
  else
    alterparam lead=-1
  end
  reset
  tran 5p 200n 0 5p
  let out_ip = v(out_ip)
  let out_in = v(out_in)
  let out_qp = v(out_qp)
  let out_qn = v(out_qn)
  let i_p = v(xdut.i_p)
  let i_n = v(xdut.i_n)
  let q_p = v(xdut.q_p)
  let q_n = v(xdut.q_n)
  let seq = v(seq)
  let supply = v(vdd)
  wrdata sequence_$sequence out_ip out_in out_qp out_qn i_p i_n q_p q_n seq supply
  destroy all
end
rusage time
.endc
.end
