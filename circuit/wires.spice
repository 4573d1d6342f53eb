* Estimated leads between Nouqad's blocks
* These are plain capacitors because they stand for wiring, not for designed parts. The drawn
* cells carry their own wiring in their extractions, so only the leads between them are here.
*
* Lengths come from the blocks' placement in scripts/floorplan.py (buffers over the tank ports,
* the detector on the axis between them). A lead 2 um wide has 0.090 fF/um on metal5 and on
* metal4 (area and edge to substrate from the kit's Magic extraction rules), and coupling between
* leads is left out.

.subckt wires_top i_p i_n q_p q_n out_ip out_in out_qp out_qn vss

* tank node: 36 um of metal5 to the buffer input, and about 100 um to the inductor, which is
* outside the drawn cells
cwi_p i_p vss 12f
cwi_n i_n vss 12f
cwq_p q_p vss 12f
cwq_n q_n vss 12f

* buffer output: 190 um of metal4 to the detector input, the four routed to the longest so that
* I and Q see the same load, and about 40 um on to the pin
cwout_ip out_ip vss 21f
cwout_in out_in vss 21f
cwout_qp out_qp vss 21f
cwout_qn out_qn vss 21f

.ends wires_top
