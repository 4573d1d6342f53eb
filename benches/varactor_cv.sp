Nouqad varactor bench: large-signal capacitance of one bank side against control
.include circuit/lc_core.spice
.include circuit/tail.spice
.include benches/harness.spice

* tank drive
* 0.45 V peak on one side is the tank at 0.9 V differential amplitude, the middle of its range.
.param swing=0.45 frequency=2g
vtank tank 0 dc {vdd} sin({vdd} {swing} {frequency})
vcontrol vcont 0 0
vwell vdd 0 {vdd}

* gate levels from the tail's own ladder
* The tail is placed whole, so the taps follow the netlist and the corner's resistors. Its
* output z sits at vdd, and iref comes through the bench reference.
xreference vdd iref reference_current
xtail vdd iref 0 nbias cbias vb_low vb_high vdd 0 tail
xside tank vcont vb_low vb_high vdd 0 varactor_side

.control
set num_threads=1
optran 1 1 1 0 10u 0
let worst_gate_channel = 0
let worst_gate_well = 0
foreach level 0 0.2 0.4 0.6 0.8 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
  alter vcontrol dc = $level
  tran 2p 150n 140n 2p
  let quadrature = -i(vtank) * cos(2 * pi * 2e9 * time)
  meas tran charge integ quadrature from=140n to=150n
  let capacitance_pf = charge / 10n * 2 / (2 * pi * 2e9 * 0.45) * 1e12
  echo "capacitance_pf at $level = $&capacitance_pf"
  let gate_channel = vecmax(abs(v(xside.gl) - v(vcont)))
  let gate_well = vecmax(abs(v(xside.gl) - v(vdd)))
  if gate_channel > worst_gate_channel
    let worst_gate_channel = gate_channel
  end
  if gate_well > worst_gate_well
    let worst_gate_well = gate_well
  end
  echo "gate_channel_v at $level = $&gate_channel"
  echo "gate_well_v at $level = $&gate_well"
end
echo "vdev_gate_channel_v = $&worst_gate_channel"
echo "vdev_gate_well_v = $&worst_gate_well"
let tap_low = v(vb_low)[length(time) - 1]
let tap_high = v(vb_high)[length(time) - 1]
echo "tap_low_v = $&tap_low"
echo "tap_high_v = $&tap_high"
.endc
.end
