* Mixer LO port load for one buffer output

.subckt mixer_load in lo vss

* Switch gates, sized as the mixer core switches (16 to 30 fF together)
XM1 lo in lo vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 lo in lo vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Wiring and mixer input, about 76 fF
XC1 in vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends mixer_load
