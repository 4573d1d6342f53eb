* pair, extracted by Magic
.subckt pair out in bias vdd vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.87 ps=6.58 w=3 l=0.18
X1 tail in out vss
Cw0 out vss 1.5e-15
.ends pair
