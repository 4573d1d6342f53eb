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
* all eight noise seeds at tt, vcont 1.1 V, while 0.281 to 0.396 nH pass both starts at every
* corner over vcont 0.6 to 1.8 V. The lock at the top of the band is weaker than at 0.28 nH
* (2.5 deg/fF at ff_cold, vcont 1.35 V), but at ff_cold, vcont 1.2 V, 0.30 and 0.315 nH fell
* further, to 3.2 and 2.8 deg/fF against 1.7.
.subckt coupling_inductors x y z scale=1
xlc_x x z inductor l=0.33n f=4g scale={scale}
xlc_y y z inductor l=0.33n f=4g scale={scale}
.ends coupling_inductors
