* Nouqad top level
.include inductor.spice
.include wires.spice
.include seq_detect.spice
.subckt nouqad out_ip out_in out_qp out_qn seq vcont iref pd vdd vss tank_scale=1 coupling_scale=1
xcore i_p i_n q_p q_n x y z vcont iref pd nbias cbias vdd vss nouqad_core
xaround i_p i_n q_p q_n x y z out_ip out_in out_qp out_qn nbias cbias vdd vss nouqad_around
+ tank_scale={tank_scale} coupling_scale={coupling_scale}
xdetect out_ip out_in out_qp out_qn seq pd nbias cbias vdd vss seq_detect
.ends nouqad

* Everything around the drawn core
* Benches that probe inside the core place nouqad_core and this at their own top level, because
* probes into the extracted core are renamed only one instance level down.
.subckt nouqad_around i_p i_n q_p q_n x y z out_ip out_in out_qp out_qn nbias cbias vdd vss
+ tank_scale=1 coupling_scale=1

* tank inductors, 1.5 nH a side
xlt_ip vdd i_p inductor l=1.5n f=2g scale={tank_scale}
xlt_in vdd i_n inductor l=1.5n f=2g scale={tank_scale}
xlt_qp vdd q_p inductor l=1.5n f=2g scale={tank_scale}
xlt_qn vdd q_n inductor l=1.5n f=2g scale={tank_scale}

* coupling inductors
xcoupling x y z coupling_inductors scale={coupling_scale}

* output buffers
xbuf_i i_p i_n out_ip out_in nbias cbias vdd vss nouqad_buffer
xbuf_q q_p q_n out_qp out_qn nbias cbias vdd vss nouqad_buffer

* estimated wiring outside the drawn core
xwires i_p i_n q_p q_n out_ip out_in out_qp out_qn vss wires_top
.ends nouqad_around
