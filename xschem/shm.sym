v {xschem version=3.4.5 file_version=1.2
* ============================================================
* shm.sym    symbol of the subharmonic mixer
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
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=rfp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=rfn dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=lop dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=lon dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=ib dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {rfp} -72 -87 0 0 0.2 0.2 {}
T {rfn} -72 -47 0 0 0.2 0.2 {}
T {lop} -72 -7 0 0 0.2 0.2 {}
T {lon} -72 33 0 0 0.2 0.2 {}
T {outp} 72 -27 0 1 0.2 0.2 {}
T {outn} 72 13 0 1 0.2 0.2 {}
T {ib} -72 73 0 0 0.2 0.2 {}
T {vdd} 0 -114 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 100 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -140 0 0 0.2 0.2 {}
