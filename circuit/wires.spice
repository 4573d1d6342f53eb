* Estimated wire loads outside the drawn core
* These are plain capacitors because they stand for wiring, not for designed parts.

* outside the core: inductor leads, buffer inputs and outputs
.subckt wires_top i_p i_n q_p q_n out_ip out_in out_qp out_qn vss
cwi_p i_p vss 50f
cwi_n i_n vss 50f
cwq_p q_p vss 50f
cwq_n q_n vss 50f
cwout_ip out_ip vss 20f
cwout_in out_in vss 20f
cwout_qp out_qp vss 20f
cwout_qn out_qn vss 20f
.ends wires_top
