* Lumped inductor, Q = 10 at the frequency it is used at
* scale moves the value as silicon would, with Q kept
.subckt inductor a b l=1.5n f=2g scale=1
* series loss for Q = 10 at f
l1 a mid {l*scale}
r1 mid b {2*3.14159265*f*l*scale/10}
.ends inductor

* Coupling inductors from x and y to z
* 0.33 nH sits inside the window where both starts reach quadrature. The kicked even mode held at
* 0.27 nH (tt, vcont 1.05 V) and 0.26 nH (ss_hot), and 0.275 nH missed 200 ns on all eight noise
* seeds at tt, vcont 1.1 V. With Cc at 2.6 pF, 0.297 nH (10 % low) starts both ways at ff_cold,
* vcont 1.05 to 1.35 V, where it had failed with 2.1 pF.
.subckt coupling_inductors x y z scale=1
xlc_x x z inductor l=0.33n f=4g scale={scale}
xlc_y y z inductor l=0.33n f=4g scale={scale}
.ends coupling_inductors
