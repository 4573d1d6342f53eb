Nouqad tank bench: resonance of the loaded I tank against control, small signal at the operating point
.include circuit/nouqad.spice
.include circuit/nouqad_core.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice
.include benches/harness.spice

xsupply vdd supply level={vdd}
xreference vdd iref reference_current
vcontrol control_source 0 0
xfilter control_source vcont control_filter
xdut out_ip out_in out_qp out_qn seq vcont iref 0 vdd 0 nouqad
cseq seq 0 30f
xloads out_ip out_in out_qp out_qn 0 mixer_loads
itest xdut.i_n xdut.i_p dc 0 ac 1

.control
set num_threads=1
optran 1 1 1 0 10u 0
foreach level 0 0.9 1.8
  alter vcontrol dc = $level
  ac lin 221 1.5g 2.6g
  let impedance = abs(v(xdut.i_p) - v(xdut.i_n))
  let peak = vecmax(impedance)
  let index = 0
  let peak_ghz = 0
  while index < length(impedance)
    if impedance[index] = peak
      let peak_ghz = real(frequency[index]) / 1e9
    end
    let index = index + 1
  end
  echo "tank_peak_ghz at vcont $level = $&peak_ghz"
  destroy all
end
.endc
.end
