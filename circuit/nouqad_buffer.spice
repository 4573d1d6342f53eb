* Nouqad CML buffer, tank nodes to mixer LO

.subckt nouqad_buffer in_p in_n out_p out_n nbias cbias vdd vss

* Loads
* About 418 ohm each, so the 2 mA tail gives 0.8 V differential peak
* Each load is two 836 ohm units in parallel, 11.46 um of poly in all, because a load averages 1 mA
* and peaks at 2 mA, and the kit prefers at most 100 uA/um (one w=3 unit ran at 340 uA/um).
XRP1 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=13.46
XRP2 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=13.46
XRN1 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=13.46
XRN2 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=13.46

* Input pair
* The gates take the tank nodes directly at vdd. At the input peaks the on
* device is deep in triode, which only flattens the top of the output. The off
* device stays below its 0.73 V threshold (L 0.15), so steering stays complete.
* gm/ID 6.6 at L 0.15, 50 uA/um at balance, cgg 1.3 fF/um, so 26 fF a gate (tt)
XM1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XM2 out_p in_n tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* Tail, 20 mirror units
* Same unit as the tail mirror: gm/ID 8.2 at L 0.18, 33 uA/um (3 um fingers, tt)
XMC tail cbias mid vss sky130_fd_pr__nfet_01v8 L=0.18 W=60 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
* Same unit as the tail mirror: gm/ID 10.0 at L 0.5, 8.3 uA/um (12 um fingers, tt)
XML mid nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.38

.ends nouqad_buffer
