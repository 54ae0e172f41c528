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
div_balun.sym  symbol of the LO balun
========================================================} -100 -160 0 0 0.2 0.2 {hide=instance}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -82 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=in dir=in}
L 4 -120 -10 -100 -10 {}
T {in} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=outp dir=out}
L 4 100 -10 120 -10 {}
T {outp} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=outn dir=out}
L 4 100 10 120 10 {}
T {outn} 95 4 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 0 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 0 24 0 0 0.2 0.2 {hcenter=true}
