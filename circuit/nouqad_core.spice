* Two LC cores, superharmonic coupling capacitor and tail
.include lc_core.spice
.include tail.spice
.include wires.spice
.subckt nouqad_core i_p i_n q_p q_n x y z vcont iref nbias cbias vdd vss

* I and Q cores
* The bank uses the 0.35 V and 0.55 V taps. Lower taps would put the gates further past 1.95 V from their well,
* which the 0.35 V group already reaches (2.01 V at ff_cold).
xcore_i i_p i_n source_i vcont vb2 vb4 vdd vss lc_core
xcore_q q_p q_n source_q vcont vb2 vb4 vdd vss lc_core

* current sharing between the cores
* Lc shorts x to y at DC, so without these the core that starts first takes the whole tail and the other stops.
* 75 ohm of poly per core (0.2 V at 2.7 mA) holds the split, and the MIM across it keeps it out of the 4 GHz path.
xrshare_i source_i x sky130_fd_pr__res_generic_po w=2 l=3.2
xrshare_q source_q y sky130_fd_pr__res_generic_po w=2 l=3.2
xcshare_i source_i x sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcshare_q y source_q sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* coupling capacitor
* 2.2 pF with 0.4 nH outside puts the loaded odd-mode resonance at x near 4.1 GHz, twice the middle of the span
xcc x y sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* damping at z
* In the odd mode z is a virtual ground and this branch carries nothing. Where the cores' swings
* differ, z carries second harmonic, and 100 ohm in series with 5.6 pF damps it. This took ff_cold
* at vcont 0.9 V out of a locked state with unequal amplitudes and shortens the start-up. A plain
* capacitor would short the even mode at x and let it win near vcont 1.8 V.
xrdamp z damp sky130_fd_pr__res_generic_po w=2 l=4.27
xcdamp1 damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp2 damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp3 damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail mirror and bias
xtail z iref nbias cbias vb1 vb2 vb3 vb4 vdd vss tail

* estimated wiring inside the core
xwires i_p i_n q_p q_n x y z vss wires_core
.ends nouqad_core
