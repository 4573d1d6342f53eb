* Nouqad sequence detector

* Every mirror unit is the tail block's: 12 um at L 0.5 below a 3 um cascode at L 0.18, 100 uA.
* nbias and cbias fall to vss in power-down, which stops every tail here.

* CML input stage, one on each buffer
.subckt seq_input in_p in_n out_p out_n nbias cbias vdd vss

* Loads
* 1.6 kohm, so 0.3 mA swings 0.47 V (1.35 to 1.79 V at tt) and the low side stays above the
* pair's drop at the input peak. 0.15 mA on average, 51 uA/um.
XRP vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=12.78
XRN vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=12.78

* Input pair
* Small, since it adds to the buffer's load: about 7 fF at each input pin (2 GHz, tt)
XM1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2 out_p in_n tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Tail, 3 units
XMC tail cbias mid vss sky130_fd_pr__nfet_01v8 L=0.18 W=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
XML mid nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16

.ends seq_input

* CML latch, transparent while ck_p is high
.subckt seq_latch d_p d_n ck_p ck_n out_p out_n nbias cbias vdd vss

* Loads
* 1.5 kohm for a 0.6 V swing. The latch holds one side for as long as the sequence stands, so
* one load carries the whole 0.4 mA without a break, and w=5.73 keeps that to 68 uA/um.
XRP vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=25.16
XRN vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=25.16

* Clock pair
* The clock arrives at the same levels as the data, so the on device runs in triode. W=12 holds
* its drop near 0.2 V, which leaves the tail's cascode at about its vdsat at ss.
XMT track ck_p tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMH hold ck_n tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* Data pair and cross pair
* Same width for both, so the outputs see the same load in track and in hold
XMD1 out_n d_p track vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMD2 out_p d_n track vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMX1 out_n out_p hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMX2 out_p out_n hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Tail, 4 units
XMC tail cbias mid vss sky130_fd_pr__nfet_01v8 L=0.18 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XML mid nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

.ends seq_latch

.subckt seq_detect in_ip in_in in_qp in_qn seq pd nbias cbias vdd vss

* Input stages
* Both buffers get the same stage, so the detector loads I and Q alike.
xinput_i in_ip in_in clock_p clock_n nbias cbias vdd vss seq_input
xinput_q in_qp in_qn data_p data_n nbias cbias vdd vss seq_input

* Flip-flop
* The master tracks Q while I is low and holds it from I's rising edge. When I leads, Q sits at
* its negative peak there, so slave_p is low and seq ends up high.
xmaster data_p data_n clock_n clock_p master_p master_n nbias cbias vdd vss seq_latch
xslave master_p master_n clock_p clock_n slave_p slave_n nbias cbias vdd vss seq_latch

* Differential to single-ended
* The pair sits at the slave's low level (about 1.2 V at tt), so level falls to 0.39 to 0.45 V
* at tt and 0.65 V at most at ff_cold. In that state the tail's cascode leaves saturation at ss,
* where the stage draws 82 to 85 uA instead of 96 uA.
XMA mirror slave_p common vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB level slave_n common vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Short, because the kit's pfet needs 1.57 V of vsg for 50 uA at L 0.5, W 2 and 0.94 V at L 0.15,
* W 4 (tt), and the mirror must leave the pair some headroom
XMPA mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB level mirror vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail, 1 unit
XMOC common cbias output_mid vss sky130_fd_pr__nfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOL output_mid nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Output NOR with pd
* The pd pfet sits at vdd, so in power-down the stack is open whatever level floats to.
XMNP1 nor_mid pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP2 seq level nor_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Long and narrow to lift the threshold to 0.88 V (ss_cold) to 1.13 V (ff_cold), clear of the
* level node's low, with under 0.4 uA flowing through the NOR there
XMNN1 seq level vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN2 seq pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends seq_detect
