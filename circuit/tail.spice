* Nouqad tail mirror, buffer bias and varactor bias ladder

.subckt tail z iref nbias cbias vb1 vb2 vb3 vb4 vdd vss

* Every mirror unit is one finger: 12 um at L 0.5 below a 3 um cascode at
* L 0.18, carrying 100 uA. A branch ratio is its nf. When nf changes, W must
* be rescaled to nf times the finger width and ad, as, pd, ps recomputed.

* Reference and low-voltage cascode bias
* XRLV (4.6 kohm) lifts cbias 0.46 V above nbias, which leaves the lower
* devices at vds 0.26 to 0.32 V, some 90 mV or more above vdsat at every corner.
* 0.7 kohm between iref and cbias, which are separate ports. Magic draws res_high_po
* in fixed widths only: XRLV takes the nearest (0.69 um), and XRIN 1.41 um because
* at 0.69 um it would need l 0.38, under the generator's 0.5 um minimum.
XRIN iref cbias vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XRLV cbias nbias vss sky130_fd_pr__res_high_po w=0.69 l=8.66
* gm/ID 8.2 at L 0.18, 33 uA/um, ft 30 GHz (tt)
XMRC nbias cbias nref vss sky130_fd_pr__nfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gm/ID 9.9 at L 0.5, 8.3 uA/um, vdsat 0.16 V (tt)
XMRL nref nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Output, 54 units
* gm/ID 8.2 at L 0.18, 33 uA/um (tt), short and narrow for about 125 fF at z
XMOC z cbias nout vss sky130_fd_pr__nfet_01v8 L=0.18 W=162 nf=54 ad=23.49 as=24.36 pd=177.66 ps=184.24
* gm/ID 9.9 at L 0.5, 8.3 uA/um, gm/gds 28 (tt)
XMOL nout nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=648 nf=54 ad=93.96 as=97.44 pd=663.66 ps=688.24

* Cascode gate decoupling
* Holding cbias down at 4 GHz keeps the cascode working against the even-mode
* swing at z and keeps the buffer tails from coupling into it.
* cgg 8.0 fF/um at L 1, vgs 1.26 V (tt), about 6 pF
XMDC vss cbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18

* Varactor bias ladder, 6 kohm for 0.3 mA
* The kit models res_high_po as 345.8/(w+0.156) ohm of heads plus 325*(l+0.247)/w
* ohm of body (w, l in um), so a w=2.85 segment is about (408 + 325*l) / 2.85 ohm.
* Magic draws res_high_po in fixed widths only, hence 2.85. A tap sits at vdd
* times the resistance below it over the total. The segments here are 0.83,
* 0.33, 0.33, 0.33 and 4.2 kohm, for taps of 0.25, 0.35, 0.45 and 0.55 V at
* vdd 1.8 V. The taps carry the charge of every varactor coupling capacitor
* after a supply ramp, and at this resistance they settle in about 30 ns.
XRL0 vss vb1 vss sky130_fd_pr__res_high_po w=2.85 l=6.14
XRL1 vb1 vb2 vss sky130_fd_pr__res_high_po w=2.85 l=1.75
XRL2 vb2 vb3 vss sky130_fd_pr__res_high_po w=2.85 l=1.75
XRL3 vb3 vb4 vss sky130_fd_pr__res_high_po w=2.85 l=1.75
XRL4 vb4 vdd vss sky130_fd_pr__res_high_po w=2.85 l=35.37

.ends tail
