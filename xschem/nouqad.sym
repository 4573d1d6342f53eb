v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist nouqad"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 77.5 -62.5 82.5 -57.5 {name=out_ip dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=out_in dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=out_qp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=out_qn dir=out}
B 5 77.5 57.5 82.5 62.5 {name=seq dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcont dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=pd dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {out_ip} 55 -64 0 1 0.2 0.2 {}
T {out_in} 55 -44 0 1 0.2 0.2 {}
T {out_qp} 55 -4 0 1 0.2 0.2 {}
T {out_qn} 55 16 0 1 0.2 0.2 {}
T {seq} 55 56 0 1 0.2 0.2 {}
T {vcont} -55 -44 0 0 0.2 0.2 {}
T {iref} -55 -4 0 0 0.2 0.2 {}
T {pd} -55 36 0 0 0.2 0.2 {}
T {vdd} 0 -86 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 76 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -28 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -110 0 0 0.2 0.2 {}
