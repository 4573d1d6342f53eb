* Nouqad tail mirror, buffer bias and varactor bias ladder

.subckt tail z iref pd nbias cbias vb_low vb_high vdd vss

* Every mirror unit is one finger: 12 um at L 0.5 below a 3 um cascode at
* L 0.18, carrying 100 uA. A branch ratio is its nf. When nf changes, W must
* be rescaled to nf times the finger width and ad, as, pd, ps recomputed.

* Reference and low-voltage cascode bias
* XRLV (4.6 kohm) lifts cbias 0.46 V above nbias, which leaves the lower
* devices at vds 0.26 to 0.32 V, some 90 mV or more above vdsat at every corner.
* 0.7 kohm between iref and cbias, which are separate ports. Both carry iref, and
* w=1.41 keeps them at 71 uA/um, under the kit's preferred 100 uA/um.
XRIN iref_in cbias vss sky130_fd_pr__res_high_po w=1.41 l=1.85
XRLV cbias nbias vss sky130_fd_pr__res_high_po w=1.41 l=18.78
* gm/ID 8.2 at L 0.18, 33 uA/um, ft 30 GHz (3 um fingers, vds 0.5 V, tt)
XMRC nbias cbias nref vss sky130_fd_pr__nfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gm/ID 10.0 at L 0.5, 8.3 uA/um, vdsat 0.16 V (12 um fingers, vds 0.3 V, tt)
XMRL nref nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Output, 54 units
* gm/ID 8.2 at L 0.18, 33 uA/um (3 um fingers, tt), short and narrow for about 125 fF at z
XMOC z cbias nout vss sky130_fd_pr__nfet_01v8 L=0.18 W=162 nf=54 ad=23.49 as=24.36 pd=177.66 ps=184.24
* gm/ID 10.0 at L 0.5, 8.3 uA/um, gm/gds 28 (12 um fingers, vds 0.3 V, tt)
XMOL nout nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=648 nf=54 ad=93.96 as=97.44 pd=663.66 ps=688.24

* Cascode gate decoupling
* Holding cbias down at 4 GHz keeps the cascode working against the even-mode
* swing at z and keeps the buffer tails from coupling into it.
* cgg 8.0 fF/um at L 1, vgs 1.26 V (tt), about 6 pF
XMDC vss cbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18

* Power-down
* pd opens the iref input, pulls both bias lines to vss and cuts the ladder at both ends. The
* reference must come from a current mirror, whose output collapses against the open pin.
* minimum inverter, since pd_b drives only XMLB's gate
XMPI pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI pd_b pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 15 mV at 100 uA (hand estimate), against the 0.28 V left to the reference at ss
XMSI iref_in pd iref vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=2.9 pd=23.48 ps=23.48
* a few hundred ohm each, which empties the 6 pF on cbias within a few ns
XMPN nbias pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC cbias pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* About 50 and 20 ohm in series with the 6 kohm ladder (hand estimates). With the keep-alive the
* taps sit at 0.453 and 0.649 V at tt (operating point, tail alone).
XMLT ladder_top pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=46.96 ps=46.96
XMLB ladder_bottom pd_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=2.9 pd=23.48 ps=23.48

* Tap keep-alive
* With the ladder cut the gates would rest at 0 V, and a wake at ff_cold puts 2 V from gate to
* well while they climb back. Two long pfets feed 0.5 to 1 uA into the taps, which XRL1 joins in
* power-down, and a diode-connected nfet holds them at 0.57 to 0.63 V over the corners. In
* operation the diode sits about 0.15 V lower, which leaves it a few nA (hand estimate).
XMKA1 keep_top vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKA2 vb_high vss keep_top vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKD vb_low vb_low vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Varactor bias ladder, 6 kohm for 0.3 mA
* The kit models res_high_po as 345.8/(w+0.156) ohm of heads plus 325*(l+0.247)/w
* ohm of body (w, l in um), so a w=5.73 segment is 72.8 + 56.7*l ohm. The taps
* carry the charge of every varactor coupling capacitor after a supply ramp, and
* at this resistance they settle in about 30 ns. w=5.73 holds 0.3 mA to 65 uA/um
* at ff_cold. 1.5, 0.67 and 3.83 kohm give taps of 0.45 and 0.65 V at vdd 1.8 V,
* the top segment as three equal pieces to keep the ladder short.
XRL0 ladder_bottom vb_low vss sky130_fd_pr__res_high_po w=5.73 l=25.16
XRL1 vb_low vb_high vss sky130_fd_pr__res_high_po w=5.73 l=10.47
XRL2 vb_high top1 vss sky130_fd_pr__res_high_po w=5.73 l=21.25
XRL3 top1 top2 vss sky130_fd_pr__res_high_po w=5.73 l=21.25
XRL4 top2 ladder_top vss sky130_fd_pr__res_high_po w=5.73 l=21.25

.ends tail
