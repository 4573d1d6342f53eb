* Nouqad top level
.include inductor.spice
.include wires.spice
.subckt nouqad out_ip out_in out_qp out_qn vcont iref vdd vss

xcore i_p i_n q_p q_n x y z vcont iref nbias cbias vdd vss nouqad_core

* tank inductors, 1.5 nH a side
xlt_ip vdd i_p inductor l=1.5n f=2g
xlt_in vdd i_n inductor l=1.5n f=2g
xlt_qp vdd q_p inductor l=1.5n f=2g
xlt_qn vdd q_n inductor l=1.5n f=2g

* coupling inductors
xlc_x x z inductor l=0.4n f=4g
xlc_y y z inductor l=0.4n f=4g

* output buffers
xbuf_i i_p i_n out_ip out_in nbias cbias vdd vss nouqad_buffer
xbuf_q q_p q_n out_qp out_qn nbias cbias vdd vss nouqad_buffer

* estimated wiring, the core's part is dropped once it is extracted
xwires_core i_p i_n q_p q_n x y z vss wires_core
xwires i_p i_n q_p q_n out_ip out_in out_qp out_qn vss wires_top
.ends nouqad
