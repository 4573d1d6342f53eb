Nouqad coupling bench: odd- and even-mode impedance at x from 2.5 to 5 GHz
.include circuit/nouqad_core.spice
.include circuit/inductor.spice
.include benches/harness.spice

* core at its operating point with its tank and coupling inductors
.param zcap=1f
xsupply vdd supply level={vdd}
xreference vdd iref reference_current
vcontrol control_source 0 0.9
xfilter control_source vcont control_filter
xcore i_p i_n q_p q_n x y z vcont iref nbias cbias vdd 0 nouqad_core
xlt_ip vdd i_p inductor l=1.5n f=2g
xlt_in vdd i_n inductor l=1.5n f=2g
xlt_qp vdd q_p inductor l=1.5n f=2g
xlt_qn vdd q_n inductor l=1.5n f=2g
xlc_x x z inductor l=0.4n f=4g
xlc_y y z inductor l=0.4n f=4g
* decoupling capacitor at z under study, 1 fF stands for none
czstudy z 0 {zcap}

* test currents, odd (sign -1, x against y) or even (sign 1, x with y)
* The drive at y copies the one at x with the sign of the mode.
.param sign=-1
ix 0 x_drive dc 0 ac 1
vsense x_drive x 0
fy 0 y vsense {sign}

.control
set num_threads=1
optran 1 1 1 0 10u 0
foreach decoupling 1f 10p
  foreach sign -1 1
    alterparam zcap=$decoupling
    alterparam sign=$sign
    reset
    * 10 MHz steps, wide enough to show the odd-mode peak when it sits below twice the carrier
    ac lin 251 2.5g 5g
    let impedance = abs(v(x))
    let peak_ohm = vecmax(impedance)
    let index = 0
    let peak_hz = 0
    while index < length(impedance)
      if impedance[index] = peak_ohm
        let peak_hz = real(frequency[index])
      end
      let index = index + 1
    end
    meas ac at_3g5_ohm find impedance at=3.5g
    meas ac at_4g0_ohm find impedance at=4.0g
    meas ac at_4g6_ohm find impedance at=4.6g
    echo "mode sign $sign, zcap $decoupling: peak $&peak_ohm ohm at $&peak_hz Hz, 3.5 GHz $&at_3g5_ohm, 4.0 GHz $&at_4g0_ohm, 4.6 GHz $&at_4g6_ohm"
    destroy all
  end
end
.endc
.end
