* Lumped inductor, Q = 10 at the frequency it is used at
* scale moves the value as silicon would, with Q kept
.subckt inductor a b l=1.5n f=2g scale=1
* series loss for Q = 10 at f
l1 a mid {l*scale}
r1 mid b {2*3.14159265*f*l*scale/10}
.ends inductor

* Coupling inductors from x and y to z
* 0.33 nH sits in the middle of the window where both starts reach quadrature. The kicked even
* mode held at 0.27 nH (tt, vcont 1.05 V) and 0.26 nH (ss_hot), and 0.275 nH missed 200 ns on
* some noise seeds, while 0.297 and 0.363 nH start within 80 ns at every corner. It also keeps
* the lock at the top of the band at 1.7 deg/fF or better at ff_cold, where 0.30 and 0.315 nH
* fell to 3.2 and 2.8 deg/fF.
.subckt coupling_inductors x y z scale=1
xlc_x x z inductor l=0.33n f=4g scale={scale}
xlc_y y z inductor l=0.33n f=4g scale={scale}
.ends coupling_inductors
