v {xschem version=3.4.5 file_version=1.2
* ============================================================
* lna.sym    symbol of the cascode LNA
* ============================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -42.5 57.5 -37.5 62.5 {name=src dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=ib dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=vss dir=inout}
T {in} -72 -27 0 0 0.2 0.2 {}
T {src} -40 40 0 0 0.2 0.2 {hcenter=true}
T {out} 72 -7 0 1 0.2 0.2 {}
T {ib} -72 13 0 0 0.2 0.2 {}
T {vdd} 0 -54 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -80 0 0 0.2 0.2 {}
