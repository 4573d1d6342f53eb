Nouqad model characterisation: tank loss with the tail off, the tank inductor, and device noise
.include @HEADER@
.include @CELLS@
.include @ROOT@/circuit/inductor.spice
.include @ROOT@/circuit/wires.spice
.include @ROOT@/benches/mixer_load.spice
.include @ROOT@/benches/harness.spice

.param control=0.9 reference=100u

* supply, reference and control
vsupply vdd 0 {vdd}
* An ideal reference here, not the pfet mirror of the other benches: this deck estimates the
* IP's own noise, and the mirror would add the bias block's noise to it. No power-down is run.
ireference vdd iref {reference}
rreference vdd iref 1meg
vcontrol vcont 0 {control}

* tanks held at vdd, the I tank driven differentially in the ac runs
vdrive_ip i_p 0 dc {vdd} ac 0.5
vdrive_in i_n 0 dc {vdd} ac 0.5 180
vdrive_qp q_p 0 dc {vdd}
vdrive_qn q_n 0 dc {vdd}

* the core with what hangs on its tanks in the oscillator
xcore i_p i_n q_p q_n x y z vcont iref 0 nbias cbias vdd 0 nouqad_core
xcoupling x y z coupling_inductors
xbuf_i i_p i_n out_ip out_in nbias cbias vdd 0 nouqad_buffer
xbuf_q q_p q_n out_qp out_qn nbias cbias vdd 0 nouqad_buffer
xwires i_p i_n q_p q_n out_ip out_in out_qp out_qn 0 wires_top
xloads out_ip out_in out_qp out_qn 0 mixer_loads

* short-circuit differential current of the I tank, 1 V per A
hsense_p sense_p 0 vdrive_ip 0.5
hsense_n sense_n 0 vdrive_in 0.5

* input that ngspice's noise analysis asks for, unused
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* one tank inductor as the oscillator places it
vinductor inductor_drive 0 dc 0 ac 1
xinductor inductor_drive 0 @INDUCTOR@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@STEPS@
.endc
.end
