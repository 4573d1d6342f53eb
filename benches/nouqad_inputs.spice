* Nouqad with only the sequence detector's input stages, for the long benches
* The input stages are the whole of the detector's load on the buffers. Leaving out the flip-flop
* and the output stage saves a quarter to a third of the CPU time of a run.
.subckt nouqad_inputs out_ip out_in out_qp out_qn vcont iref pd vdd vss tank_scale=1 coupling_scale=1
xcore i_p i_n q_p q_n x y z vcont iref pd nbias cbias vdd vss nouqad_core
xaround i_p i_n q_p q_n x y z out_ip out_in out_qp out_qn nbias cbias vdd vss nouqad_around
+ tank_scale={tank_scale} coupling_scale={coupling_scale}
xinput_i out_ip out_in detect_ip detect_in nbias cbias vdd vss seq_input
xinput_q out_qp out_qn detect_qp detect_qn nbias cbias vdd vss seq_input
.ends nouqad_inputs
