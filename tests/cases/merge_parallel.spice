* pair, extracted by Magic
.subckt pair out in bias vdd vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.87 ps=6.58 w=3 l=0.18
X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.45 ps=3.3 w=3 l=0.18
X2 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.45
+ ps=3.3 w=3 l=0.18
X3 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.5
X4 out bias tail vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.18
X5 vdd vdd out vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=0.6 ps=4.3 w=4 l=0.15 nf=2
X6 out vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=1.5k ps=2.62384k w=4 l=0.15 nf=2
X9 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X7 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 out vdd vss sky130_fd_pr__res_high_po_0p69 l=8.66
Cw0 out vss 1.5e-15
Cw1 in tail 3.2e-16
.ends pair
