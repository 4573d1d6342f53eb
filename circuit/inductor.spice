* Lumped inductor, Q = 10 at the frequency it is used at
.subckt inductor a b l=1.5n f=2g
* series loss for Q = 10 at f
l1 a mid {l}
r1 mid b {2*3.14159265*f*l/10}
.ends inductor

* Coupling inductors from x and y to z
* 0.28 nH puts the odd-mode peak of the network at 4.10 GHz at tt on the drawn core, twice the
* middle of the band, with Cc and the source load. At 0.4 nH it sat at 3.38 GHz, the cores
* locked on its flank, and the lock fell to 4.2 deg/fF at ff_cold, vcont 1.65 V. 0.3 nH let the
* lock at the top of the band fall to 1.9 deg/fF at ff_cold, and 0.25 and 0.27 nH held the kicked
* even mode where twice the carrier sat 3 to 4 % above the peak (ss_hot, vcont 0.9 V, and tt,
* vcont 1.05 V).
.subckt coupling_inductors x y z
xlc_x x z inductor l=0.28n f=4g
xlc_y y z inductor l=0.28n f=4g
.ends coupling_inductors
