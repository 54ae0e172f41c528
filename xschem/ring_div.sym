v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {========================================================
ring_div.sym   symbol of the divide-by-two ring
========================================================} -100 -170 0 0 0.2 0.2 {hide=instance}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -92 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inj dir=in}
L 4 -120 -20 -100 -20 {}
T {inj} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=itune dir=in}
L 4 -120 0 -100 0 {}
T {itune} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=iinj dir=in}
L 4 -120 20 -100 20 {}
T {iinj} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ring dir=out}
L 4 100 -20 120 -20 {}
T {ring} 95 -26 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 0 34 0 0 0.2 0.2 {hcenter=true}
