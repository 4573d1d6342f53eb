* Bench sources and loads around Nouqad; none of this is part of the IP

* supply with its source resistance
.subckt supply vdd level=1.8
vsupply vdd_source 0 {level}
rsupply vdd_source vdd 0.05
.ends supply

* reference current from the radio's bias block, a kit pfet mirror from vdd
* The mirror's own 100 uA reference stays on in power-down, so its output collapses when the iref
* pin opens. Its diode side runs from a copy of vdd, so that only the output branch is drawn from
* vdd. With ramp=1 the reference rises with the supply ramp of the startup bench (2 to 12 ns).
* Sized for a vdsat near 0.12 V (hand estimate), under the 0.28 V left above the iref pin at ss.
* With it and the detector's input stages in place of an ideal source, the smallest tank
* amplitude (ss_hot) fell from 0.579 to 0.555 V in CI.
.subckt reference_current vdd iref reference=100u ramp=0
ebias bias_supply 0 vdd 0 1
ireference bias_gate 0 pwl(0 {reference*(1-ramp)} 2n {reference*(1-ramp)} 12n {reference})
XMD bias_gate bias_gate bias_supply bias_supply sky130_fd_pr__pfet_01v8 L=1 W=300 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4
XMO iref bias_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=300 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4
.ends reference_current

* loop filter of the radio's synthesiser between the control source and vcont
* The 20 ns time constant lets vcont recover within a start-up run after the varactor junctions
* have pulled it towards a supply that is still low.
.subckt control_filter control_source vcont
rfilter control_source vcont 1k
cfilter vcont 0 20p
.ends control_filter

* mixer loads on the four buffer outputs, switches held at 0.6 V
.subckt mixer_loads out_ip out_in out_qp out_qn vss
vlo lo_source vss 0.6
rlo lo_source lo 10
xload_ip out_ip lo vss mixer_load
xload_in out_in lo vss mixer_load
xload_qp out_qp lo vss mixer_load
xload_qn out_qn lo vss mixer_load
.ends mixer_loads

* tank noise
* Seeded Gaussian currents stand in for the device and tank noise that ngspice leaves out of a transient.
* The 20 ps step keeps the solver's steps long. The amplitude is sqrt(S / (2 step)) for the
* tank's noise current density S, which benches/tank_noise.sp puts at 3.4 to 4.0 uA over the corners.
.subckt tank_noise i_p i_n q_p q_n vss amplitude=3.9u
inoise_ip i_p vss dc 0 trrandom(2 20p 0 {amplitude} 0)
inoise_in i_n vss dc 0 trrandom(2 20p 0 {amplitude} 0)
inoise_qp q_p vss dc 0 trrandom(2 20p 0 {amplitude} 0)
inoise_qn q_n vss dc 0 trrandom(2 20p 0 {amplitude} 0)
.ends tank_noise
