Nouqad coupling bench: odd- and even-mode impedance at x from 2.5 to 5 GHz
.include circuit/nouqad.spice
.include circuit/nouqad_core.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice
.include benches/harness.spice

* core at its operating point with everything around it
.param vcont=0.9
xsupply vdd supply level={vdd}
xreference vdd iref reference_current
vcontrol control_source 0 {vcont}
xfilter control_source vcont control_filter
xcore i_p i_n q_p q_n x y z vcont iref 0 nbias cbias vdd 0 nouqad_core
xaround i_p i_n q_p q_n x y z out_ip out_in out_qp out_qn nbias cbias vdd 0 nouqad_around
xloads out_ip out_in out_qp out_qn 0 mixer_loads

* test currents, odd (sign -1, x against y) or even (sign 1, x with y)
* The drive at y copies the one at x with the sign of the mode.
.param sign=-1
ix 0 x_drive dc 0 ac 1
vsense x_drive x 0
fy 0 y vsense {sign}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
foreach mode odd even
  strcmp other "$mode" "odd"
  if $other = 0
    alterparam sign=-1
  else
    alterparam sign=1
  end
  reset
  * 10 MHz steps over every 2f0 of the corners and controls
  ac lin 251 2.5g 5g
  let impedance_ohm = abs(v(x))
  let phase_deg = 180 / pi * ph(v(x))
  wrdata coupling_$mode impedance_ohm phase_deg
  destroy all
end
.endc
.end
