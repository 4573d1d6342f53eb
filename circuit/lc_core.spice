* One cross-coupled NMOS LC core with its varactor bank
.subckt lc_core p n s vcont vb_low vb_high vdd vss

* cross-coupled pair
* 180 um each carries 1.36 mA at gm/ID 14.2 (7.6 uA/um, L 0.15, 5 um fingers, tt), gm Rp 3.6 at tt and 2.6 at ss_hot
xm1 p n s vss sky130_fd_pr__nfet_01v8 L=0.15 W=180 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
xm2 n p s vss sky130_fd_pr__nfet_01v8 L=0.15 W=180 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02

* fixed tank capacitance
* Four 16.2 um units from each side to vss, 2.15 pF a side, set the floor for f_max. They sit to
* vss rather than across the tank: that also pulls the tanks' common-mode resonance with Lt far
* below twice the carrier, where on the extracted core it had made the even mode as strong as the
* odd one at the top of the band.
xcf_p1 p vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xcf_p2 p vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xcf_p3 p vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xcf_p4 p vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xcf_n1 n vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xcf_n2 n vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xcf_n3 n vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xcf_n4 n vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2

* varactor bank
* P and N share vcont, so the fundamental currents of the two sides cancel there
xbank_p p vcont vb_low vb_high vdd vss varactor_side
xbank_n n vcont vb_low vb_high vdd vss varactor_side
.ends lc_core

* One side of the bank: two groups whose gates sit at different levels to spread the tuning
.subckt varactor_side tank vcont vb_low vb_high vdd vss

* low group
* 5.6 pF of coupling keeps the series loss of swing under 20 % at full inversion
xcl1 tank gl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2 tank gl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl3 tank gl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 2.9 kohm keeps the gate time constant near 20 ns and loads the tank with only about 5 kohm
xrl gl vb_low vss sky130_fd_pr__res_high_po w=0.35 l=2.2
* 300 um at L 0.5 swings 0.2 to 1.2 pF between depletion and inversion
xvl vcont gl vcont vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* high group, sized as the low one
xch1 tank gh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch2 tank gh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xch3 tank gh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrh gh vb_high vss sky130_fd_pr__res_high_po w=0.35 l=2.2
xvh vcont gh vcont vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
.ends varactor_side
