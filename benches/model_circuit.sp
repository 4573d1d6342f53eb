Nouqad model bench: the whole transistor circuit at the controls that the model is compared at
.include @HEADER@
.include @CELLS@
.include @ROOT@/circuit/nouqad.spice
.include @ROOT@/benches/mixer_load.spice
.include @ROOT@/benches/harness.spice
.include @ROOT@/benches/nouqad_inputs.spice

xsupply vdd supply level={vdd}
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

foreach level @CONTROLS@
  alter vcontrol dc = $level
  tran 5p @STOP@ 0 5p
  let out_ip = v(out_ip)
  let out_in = v(out_in)
  let out_qp = v(out_qp)
  let out_qn = v(out_qn)
  let i_p = v(xdut.i_p)
  let i_n = v(xdut.i_n)
  let q_p = v(xdut.q_p)
  let q_n = v(xdut.q_n)
  wrdata circuit_$level out_ip out_in out_qp out_qn i_p i_n q_p q_n
  destroy all
end
.endc
.end
