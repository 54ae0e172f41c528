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
bias_dac.sym   symbol of the mirror bias and tuning DAC
========================================================} -100 -190 0 0 0.2 0.2 {hide=instance}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -112 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=iref dir=in}
L 4 -120 -40 -100 -40 {}
T {iref} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=code[6:0] dir=in}
L 4 -120 -20 -100 -20 {}
T {code[6:0]} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=itune dir=out}
L 4 100 -40 120 -40 {}
T {itune} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=iinj dir=out}
L 4 100 -20 120 -20 {}
T {iinj} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ib_lna dir=out}
L 4 100 0 120 0 {}
T {ib_lna} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=ib_bal dir=out}
L 4 100 20 120 20 {}
T {ib_bal} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ib_mix dir=out}
L 4 100 40 120 40 {}
T {ib_mix} 95 34 0 1 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 -90 0 -70 {}
T {vdd} 0 -66 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 0 70 0 90 {}
T {vss} 0 54 0 0 0.2 0.2 {hcenter=true}
