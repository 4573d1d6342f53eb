* Two LC cores, superharmonic coupling capacitor and tail
.include lc_core.spice
.include tail.spice
.subckt nouqad_core i_p i_n q_p q_n x y z vcont iref pd nbias cbias vdd vss

* I and Q cores
* Gate levels of 0.45 and 0.65 V keep the bank's first edge off the swing peaks at mid control,
* where it turned amplitude into frequency and weakened the lock (3 to 4 deg/fF at 0.35 and 0.55 V).
xcore_i i_p i_n source_i vcont_i vb_low vb_high vdd vss lc_core
xcore_q q_p q_n source_q vcont_q vb_low vb_high vdd vss lc_core

* control feed, one resistor per core
* Each bank's channel node carries the bank's second harmonic. On one node shared by both banks,
* held near ground at 2f0 by the loop filter, the kicked even mode held at the bank's first edge
* (vcont 1.2 V at ss_hot and ss_cold). 2.9 kohm per core gives each bank a node of its own, and
* the even mode then escaped at every case of the even-mode study. vcont carries no DC current,
* so the resistors need not match.
xrfeed_i vcont vcont_i vss sky130_fd_pr__res_high_po w=0.35 l=2.2
xrfeed_q vcont vcont_q vss sky130_fd_pr__res_high_po w=0.35 l=2.2

* current sharing between the cores
* Lc shorts x to y at DC, so without these the core that starts first takes the whole tail and the other stops.
* 75 ohm of poly per core (0.2 V at 2.7 mA) holds the split, and the MIM across it keeps it out of the 4 GHz path.
* Six res_high_po units in parallel per core, 450 ohm each (w 5.73, l 6.65): the kit models
* 0.44 % of spread per unit, so 0.18 % per core, and 79 uA/um at 2.7 mA.
xrshare_i1 source_i x vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_i2 source_i x vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_i3 source_i x vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_i4 source_i x vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_i5 source_i x vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_i6 source_i x vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_q1 source_q y vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_q2 source_q y vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_q3 source_q y vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_q4 source_q y vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_q5 source_q y vss sky130_fd_pr__res_high_po w=5.73 l=6.65
xrshare_q6 source_q y vss sky130_fd_pr__res_high_po w=5.73 l=6.65
* 3.9 pF bypass as four 22 um units, the largest MIM is 30 um; top plate on the source side in both cores
xcshare_i1 source_i x sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcshare_i2 source_i x sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcshare_i3 source_i x sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcshare_i4 source_i x sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcshare_q1 source_q y sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcshare_q2 source_q y sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcshare_q3 source_q y sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcshare_q4 source_q y sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* coupling capacitor
* 2.6 pF in two 25.3 um halves, which with Lc and the pair and bypass loading at x
* sets the network's odd-mode peak near the bottom of twice the carrier's span. At 22.6 um the lock
* collapsed at the top of the band with the cap corner low (about 7 deg/fF at ff, 1.7 V, 0 C, vcont
* 1.3 V), and at 21.4 um it was lost there; 25.3 um holds 0.56 to 1.18 deg/fF over the band at
* tt, ss_hot, ff_cold and ff at 1.7 V, and 26.3 um gained little more. Cc stays large against Lc
* because a higher Lc over Cc ratio (0.4 nH with 17.3 um halves) held the kicked even mode.
* The extraction adds about 0.1 pF of plate overlap across x and y.
* Two opposed halves keep the bottom-plate load equal on x and y.
xcc1 x y sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xcc2 y x sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3

* tail mirror and bias
xtail z iref pd nbias cbias vb_low vb_high vdd vss tail
.ends nouqad_core
