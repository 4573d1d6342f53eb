Nouqad density bench: current of every poly resistor in the whole circuit at one control
.include circuit/nouqad.spice
.include circuit/nouqad_core.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice
.include benches/harness.spice
.option seed=1

xsupply vdd supply level={vdd}
xreference vdd iref reference_current
vcontrol control_source 0 {vcont}
xfilter control_source vcont control_filter
xdut out_ip out_in out_qp out_qn seq vcont iref 0 vdd 0 nouqad
cseq seq 0 30f
xloads out_ip out_in out_qp out_qn 0 mixer_loads
xnoise xdut.i_p xdut.i_n xdut.q_p xdut.q_n 0 tank_noise

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not turn into a transient one.
optran 1 1 1 0 10u 0

save out_ip out_in out_qp out_qn xdut.i_p xdut.i_n xdut.q_p xdut.q_n
* Each current is saved at the body element inside the kit's resistor subcircuit.
* share resistors
save @r.xdut.xcore.xrshare_i1.rbody[i]
save @r.xdut.xcore.xrshare_i2.rbody[i]
save @r.xdut.xcore.xrshare_i3.rbody[i]
save @r.xdut.xcore.xrshare_i4.rbody[i]
save @r.xdut.xcore.xrshare_i5.rbody[i]
save @r.xdut.xcore.xrshare_i6.rbody[i]
save @r.xdut.xcore.xrshare_q1.rbody[i]
save @r.xdut.xcore.xrshare_q2.rbody[i]
save @r.xdut.xcore.xrshare_q3.rbody[i]
save @r.xdut.xcore.xrshare_q4.rbody[i]
save @r.xdut.xcore.xrshare_q5.rbody[i]
save @r.xdut.xcore.xrshare_q6.rbody[i]
* control feed
save @r.xdut.xcore.xrfeed_i.rbody[i]
save @r.xdut.xcore.xrfeed_q.rbody[i]
* varactor gate bias
save @r.xdut.xcore.xcore_i.xbank_p.xrl.rbody[i]
save @r.xdut.xcore.xcore_i.xbank_p.xrh.rbody[i]
save @r.xdut.xcore.xcore_i.xbank_n.xrl.rbody[i]
save @r.xdut.xcore.xcore_i.xbank_n.xrh.rbody[i]
save @r.xdut.xcore.xcore_q.xbank_p.xrl.rbody[i]
save @r.xdut.xcore.xcore_q.xbank_p.xrh.rbody[i]
save @r.xdut.xcore.xcore_q.xbank_n.xrl.rbody[i]
save @r.xdut.xcore.xcore_q.xbank_n.xrh.rbody[i]
* tail reference, cascode bias and varactor bias ladder
save @r.xdut.xcore.xtail.xrin.rbody[i]
save @r.xdut.xcore.xtail.xrlv.rbody[i]
save @r.xdut.xcore.xtail.xrl0.rbody[i]
save @r.xdut.xcore.xtail.xrl1.rbody[i]
save @r.xdut.xcore.xtail.xrl2.rbody[i]
save @r.xdut.xcore.xtail.xrl3.rbody[i]
save @r.xdut.xcore.xtail.xrl4.rbody[i]
* buffer loads
save @r.xdut.xaround.xbuf_i.xrp1.rbody[i]
save @r.xdut.xaround.xbuf_i.xrp2.rbody[i]
save @r.xdut.xaround.xbuf_i.xrn1.rbody[i]
save @r.xdut.xaround.xbuf_i.xrn2.rbody[i]
save @r.xdut.xaround.xbuf_q.xrp1.rbody[i]
save @r.xdut.xaround.xbuf_q.xrp2.rbody[i]
save @r.xdut.xaround.xbuf_q.xrn1.rbody[i]
save @r.xdut.xaround.xbuf_q.xrn2.rbody[i]

tran 5p 200n 0 5p
let out_ip = v(out_ip)
let out_in = v(out_in)
let out_qp = v(out_qp)
let out_qn = v(out_qn)
let i_p = v(xdut.i_p)
let i_n = v(xdut.i_n)
let q_p = v(xdut.q_p)
let q_n = v(xdut.q_n)
let r_xcore_xrshare_i1 = @r.xdut.xcore.xrshare_i1.rbody[i]
let r_xcore_xrshare_i2 = @r.xdut.xcore.xrshare_i2.rbody[i]
let r_xcore_xrshare_i3 = @r.xdut.xcore.xrshare_i3.rbody[i]
let r_xcore_xrshare_i4 = @r.xdut.xcore.xrshare_i4.rbody[i]
let r_xcore_xrshare_i5 = @r.xdut.xcore.xrshare_i5.rbody[i]
let r_xcore_xrshare_i6 = @r.xdut.xcore.xrshare_i6.rbody[i]
let r_xcore_xrshare_q1 = @r.xdut.xcore.xrshare_q1.rbody[i]
let r_xcore_xrshare_q2 = @r.xdut.xcore.xrshare_q2.rbody[i]
let r_xcore_xrshare_q3 = @r.xdut.xcore.xrshare_q3.rbody[i]
let r_xcore_xrshare_q4 = @r.xdut.xcore.xrshare_q4.rbody[i]
let r_xcore_xrshare_q5 = @r.xdut.xcore.xrshare_q5.rbody[i]
let r_xcore_xrshare_q6 = @r.xdut.xcore.xrshare_q6.rbody[i]
let r_xcore_xrfeed_i = @r.xdut.xcore.xrfeed_i.rbody[i]
let r_xcore_xrfeed_q = @r.xdut.xcore.xrfeed_q.rbody[i]
let r_xcore_xcore_i_xbank_p_xrl = @r.xdut.xcore.xcore_i.xbank_p.xrl.rbody[i]
let r_xcore_xcore_i_xbank_p_xrh = @r.xdut.xcore.xcore_i.xbank_p.xrh.rbody[i]
let r_xcore_xcore_i_xbank_n_xrl = @r.xdut.xcore.xcore_i.xbank_n.xrl.rbody[i]
let r_xcore_xcore_i_xbank_n_xrh = @r.xdut.xcore.xcore_i.xbank_n.xrh.rbody[i]
let r_xcore_xcore_q_xbank_p_xrl = @r.xdut.xcore.xcore_q.xbank_p.xrl.rbody[i]
let r_xcore_xcore_q_xbank_p_xrh = @r.xdut.xcore.xcore_q.xbank_p.xrh.rbody[i]
let r_xcore_xcore_q_xbank_n_xrl = @r.xdut.xcore.xcore_q.xbank_n.xrl.rbody[i]
let r_xcore_xcore_q_xbank_n_xrh = @r.xdut.xcore.xcore_q.xbank_n.xrh.rbody[i]
let r_xcore_xtail_xrin = @r.xdut.xcore.xtail.xrin.rbody[i]
let r_xcore_xtail_xrlv = @r.xdut.xcore.xtail.xrlv.rbody[i]
let r_xcore_xtail_xrl0 = @r.xdut.xcore.xtail.xrl0.rbody[i]
let r_xcore_xtail_xrl1 = @r.xdut.xcore.xtail.xrl1.rbody[i]
let r_xcore_xtail_xrl2 = @r.xdut.xcore.xtail.xrl2.rbody[i]
let r_xcore_xtail_xrl3 = @r.xdut.xcore.xtail.xrl3.rbody[i]
let r_xcore_xtail_xrl4 = @r.xdut.xcore.xtail.xrl4.rbody[i]
let r_xaround_xbuf_i_xrp1 = @r.xdut.xaround.xbuf_i.xrp1.rbody[i]
let r_xaround_xbuf_i_xrp2 = @r.xdut.xaround.xbuf_i.xrp2.rbody[i]
let r_xaround_xbuf_i_xrn1 = @r.xdut.xaround.xbuf_i.xrn1.rbody[i]
let r_xaround_xbuf_i_xrn2 = @r.xdut.xaround.xbuf_i.xrn2.rbody[i]
let r_xaround_xbuf_q_xrp1 = @r.xdut.xaround.xbuf_q.xrp1.rbody[i]
let r_xaround_xbuf_q_xrp2 = @r.xdut.xaround.xbuf_q.xrp2.rbody[i]
let r_xaround_xbuf_q_xrn1 = @r.xdut.xaround.xbuf_q.xrn1.rbody[i]
let r_xaround_xbuf_q_xrn2 = @r.xdut.xaround.xbuf_q.xrn2.rbody[i]
wrdata density.dat out_ip out_in out_qp out_qn i_p i_n q_p q_n r_xcore_xrshare_i1 r_xcore_xrshare_i2 r_xcore_xrshare_i3 r_xcore_xrshare_i4 r_xcore_xrshare_i5 r_xcore_xrshare_i6 r_xcore_xrshare_q1 r_xcore_xrshare_q2 r_xcore_xrshare_q3 r_xcore_xrshare_q4 r_xcore_xrshare_q5 r_xcore_xrshare_q6 r_xcore_xrfeed_i r_xcore_xrfeed_q r_xcore_xcore_i_xbank_p_xrl r_xcore_xcore_i_xbank_p_xrh r_xcore_xcore_i_xbank_n_xrl r_xcore_xcore_i_xbank_n_xrh r_xcore_xcore_q_xbank_p_xrl r_xcore_xcore_q_xbank_p_xrh r_xcore_xcore_q_xbank_n_xrl r_xcore_xcore_q_xbank_n_xrh r_xcore_xtail_xrin r_xcore_xtail_xrlv r_xcore_xtail_xrl0 r_xcore_xtail_xrl1 r_xcore_xtail_xrl2 r_xcore_xtail_xrl3 r_xcore_xtail_xrl4 r_xaround_xbuf_i_xrp1 r_xaround_xbuf_i_xrp2 r_xaround_xbuf_i_xrn1 r_xaround_xbuf_i_xrn2 r_xaround_xbuf_q_xrp1 r_xaround_xbuf_q_xrp2 r_xaround_xbuf_q_xrn1 r_xaround_xbuf_q_xrn2
.endc
.end
