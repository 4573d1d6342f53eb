* Lumped inductor, Q = 10 at the frequency it is used at
.subckt inductor a b l=1.5n f=2g
* series loss for Q = 10 at f
l1 a mid {l}
r1 mid b {2*3.14159265*f*l/10}
.ends inductor
