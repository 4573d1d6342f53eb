* Two LC cores, superharmonic coupling capacitor and tail
.include lc_core.spice
.include tail.spice
.subckt nouqad_core i_p i_n q_p q_n x y z vcont iref nbias cbias vdd vss

* I and Q cores
* Gate levels of 0.45 and 0.65 V keep the bank's first edge off the swing peaks at mid control,
* where it turned amplitude into frequency and weakened the lock (3 to 4 deg/fF at 0.35 and 0.55 V).
xcore_i i_p i_n source_i vcont vb_low vb_high vdd vss lc_core
xcore_q q_p q_n source_q vcont vb_low vb_high vdd vss lc_core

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
* 2.1 pF in two 22.6 um halves, the best lock of halves from 20 to 24.5 um on the drawn core
* before the fixed tank capacitors moved to vss, and not swept again since. The extraction adds
* about 0.1 pF of plate overlap across x and y and 64 fF from each to vss. With the pair and
* bypass loading at x, the network's odd-mode peak sits at 3.38 GHz on the drawn core and 3.48 GHz
* on the schematic (tt, vcont 0.9 V), below twice the carrier (3.77 to 4.47 GHz at tt), so the
* cores lock on its upper flank. Smaller Cc let the even mode or an asymmetric lock win at vcont
* 0 to 0.9 V in the schematic's lock study.
* Two opposed halves keep the bottom-plate load equal on x and y.
xcc1 x y sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcc2 y x sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* damping at z
* In the odd mode z is a virtual ground and this branch carries nothing. Where the cores
* differ, z carries second harmonic, and 100 ohm in series with 5.6 pF damps it. The value is
* a trade, set on the schematic before the fixed tank capacitors moved to vss. More resistance
* strengthened the lock (ff_cold, vcont 1.2 V: 4.4 deg/fF at 100 ohm, 3.5 at 150, 3.1 at 200)
* but slowed the escape from the kicked even mode (ss_hot, vcont 0.9 V: 123 ns at 100 ohm, 182
* at 150, none by 300 ns at 200), and without the branch the even mode held on at vcont 0.
xrdamp z damp sky130_fd_pr__res_generic_po w=2 l=4.27
xcdamp1 damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp2 damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp3 damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail mirror and bias
xtail z iref nbias cbias vb_low vb_high vdd vss tail
.ends nouqad_core
