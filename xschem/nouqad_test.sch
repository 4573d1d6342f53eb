v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nouqad.sym} 0 0 0 0 {name=x1}
C {opin.sym} 80 -60 0 0 {name=p1 lab=lo_ip}
C {opin.sym} 80 -40 0 0 {name=p2 lab=lo_in}
C {opin.sym} 80 0 0 0 {name=p3 lab=lo_qp}
C {opin.sym} 80 20 0 0 {name=p4 lab=lo_qn}
C {opin.sym} 80 60 0 0 {name=p5 lab=lo_seq}
C {ipin.sym} -80 -40 0 0 {name=p6 lab=lo_tune}
C {ipin.sym} -80 0 0 0 {name=p7 lab=lo_bias}
C {ipin.sym} -80 40 0 0 {name=p8 lab=lo_off}
C {iopin.sym} 0 -110 3 0 {name=p9 lab=avdd}
C {iopin.sym} 0 110 1 0 {name=p10 lab=avss}
