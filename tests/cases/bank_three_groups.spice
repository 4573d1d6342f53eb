* A bank of three varactor groups a side, for the bank reader of the model bench
.subckt side tank vcont t1 t2 t3 vdd vss
xc1 tank g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr1 g1 t1 vss sky130_fd_pr__res_high_po w=0.35 l=2.2
xv1 vcont g1 vcont vdd sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40
+ ad=29 as=30 pd=212 ps=219
xc2 tank g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr2 g2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=2.2
xv2 vcont g2 vcont vdd sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30 pd=212 ps=219
xc3 tank g3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr3 g3 t3 vss sky130_fd_pr__res_high_po w=0.35 l=2.2
xv3 vcont g3 vcont vdd sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30 pd=212 ps=219
.ends side

.subckt nouqad_core i_p i_n q_p q_n x y z vcont iref nbias cbias vdd vss
xside_ip i_p vcont_i t1 t2 t3 vdd vss side
xside_in i_n vcont_i t1 t2 t3 vdd vss side
xside_qp q_p vcont_q t1 t2 t3 vdd vss side
xside_qn q_n vcont_q t1 t2 t3 vdd vss side
rfeed_i vcont vcont_i 2.9k
xrfeed_q vcont vcont_q vss sky130_fd_pr__res_high_po w=0.35 l=2.2
* ladder
xl0 vss t1 vss sky130_fd_pr__res_high_po w=5.73 l=25
xl1 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=8
xl2 t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=8
xl3 t3 top vss sky130_fd_pr__res_high_po w=5.73 l=20
xl4 top vdd vss sky130_fd_pr__res_high_po w=5.73 l=20
* a MOS capacitor on a bias node is no varactor
xdc vss cbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrbias iref cbias vss sky130_fd_pr__res_high_po w=1.41 l=1.85
.ends nouqad_core
