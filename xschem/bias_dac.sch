v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
bias_dac.sch   mirror bias and ring tuning DAC
========================================================} -300 -600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -160 180 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 2580 480 0 0 {name=p2 lab=code[6:0]}
C {devices/opin.sym} 5700 -160 0 0 {name=p3 lab=itune}
C {devices/opin.sym} 6020 -160 0 0 {name=p4 lab=iinj}
C {devices/opin.sym} 900 -160 0 0 {name=p5 lab=ib_lna}
C {devices/opin.sym} 1220 -160 0 0 {name=p6 lab=ib_bal}
C {devices/opin.sym} 1540 -160 0 0 {name=p7 lab=ib_mix}
C {devices/iopin.sym} -160 -420 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -160 380 0 1 {name=p9 lab=vss}
T {M31 takes a share off the unit feed that grows with vdd and at the fast corner,
because the ring runs faster there. Its gate sits at vss, so the share is a PMOS
current that follows no resistor. Gates on the IREF diode left it and M30 below
threshold at every corner but ff_hot_high.
The trim branch cancels the ring's own rise of 3 to 6.5% from -20 to 70 C. M32 is an
lvt copy of the feed diode, in stronger inversion than dref, so its current falls by
about a third over that range. M30 grows with vdd and M34 at the fast corner, and in
series they pass about the lesser of the two. What M32 draws beyond them joins the
sum through M33. Only at ff and 1.98 V, where the ring drifts least, do both exceed
M32, so the trim node rises and M33 cuts off. No resistor or loop is involved.
Code 0 at ff_cold gives 24 uA, about the least at which the ring stays starved at
1.98 V, so the base must not shrink there. Below it the ring holds near 2.3 GHz at
ff_cold and stops at ff_hot_high.
itune settles within 110 ns of the supply ramp at every locked corner.} -300 -560 0 0 0.2 0.2 {}
T {W 6u L 4u: IREF diode,
strong inversion for
matching} 110 220 0 0 0.2 0.2 {}
T {same as M1: 20 uA into M3} 530 240 0 0 0.2 0.2 {}
T {W 9.24u: 31 uA feed,
full scale 31 uA at
ss_cold and 22 uA at
ff_cold} 2170 120 0 0 0.2 0.2 {}
T {estimated wire load, 40 um on iref} -330 290 0 0 0.2 0.2 {}
T {8 units of 2u/1u: bias
diode} 450 -240 0 0 0.2 0.2 {}
T {8 units, 1:1 with M3: 20
uA} 770 -240 0 0 0.2 0.2 {}
T {8 units, 1:1 with M3: 20
uA} 1090 -240 0 0 0.2 0.2 {}
T {4 units, 1:2 with M3: 10
uA} 1410 -240 0 0 0.2 0.2 {}
T {W 1.89u L 3.9u: the unit feed's share,
so the LSB at ff_cold stays under 10 MHz} 1870 -250 0 0 0.2 0.2 {}
T {W 16u L 1u: feed diode, low
overdrive keeps M7 saturated
at 1.62 V} 2170 -120 0 0 0.2 0.2 {}
T {W 16u L 1u: copies
the feed into dref} 2510 -320 0 0 0.2 0.2 {}
T {96 units of 0.84u/2u:
about 220 nA a unit at
tt} 2510 220 0 0 0.2 0.2 {}
T {estimated wire load, 40 um on dref} 2510 20 0 0 0.2 0.2 {}
T {switch of bit 0} 2810 110 0 0 0.2 0.2 {}
T {unit 0.84u/2u, about 220 nA, 1
unit. Four times the area of
0.42u/1u halves the unit
mismatch and keeps the major
carries monotonic} 2810 240 0 0 0.2 0.2 {}
T {switch of bit 1} 3130 110 0 0 0.2 0.2 {}
T {2 units} 3130 240 0 0 0.2 0.2 {}
T {switch of bit 2} 3450 110 0 0 0.2 0.2 {}
T {4 units} 3450 240 0 0 0.2 0.2 {}
T {switch of bit 3} 3770 110 0 0 0.2 0.2 {}
T {8 units} 3770 240 0 0 0.2 0.2 {}
T {switch of bit 4} 4090 110 0 0 0.2 0.2 {}
T {16 units} 4090 240 0 0 0.2 0.2 {}
T {switch of bit 5} 4410 110 0 0 0.2 0.2 {}
T {32 units} 4410 240 0 0 0.2 0.2 {}
T {switch of bit 6} 4730 110 0 0 0.2 0.2 {}
T {64 units} 4730 240 0 0 0.2 0.2 {}
T {W 64u L 1u: low overdrive,
so M14 and the bits stay
saturated at 1.62 V} 5270 -240 0 0 0.2 0.2 {}
T {same as M11: itune equals
the sum} 5570 -240 0 0 0.2 0.2 {}
T {W 32u L 1u: iinj, itune /
2} 5890 -240 0 0 0.2 0.2 {}
T {estimated wire load, 40 um on sum} 5000 110 0 0 0.2 0.2 {}
T {estimated wire load, 100 um on itune} 5670 -60 0 0 0.2 0.2 {}
T {estimated wire load, 100 um on iinj} 5990 -60 0 0 0.2 0.2 {}
T {matches the
bit switches} 5350 110 0 0 0.2 0.2 {}
T {W 7.17u L 4u: 24 uA, the
whole base at ff and 1.98 V} 5350 240 0 0 0.2 0.2 {}
T {W 2.26u L 2u: gate at vss,
the supply half of the
trim's subtractor} 6630 -10 0 0 0.2 0.2 {}
T {lvt W 2.5u L 1u: off pbias,
the process half, which limits
the pair at ss and 1.98 V} 6630 110 0 0 0.2 0.2 {}
T {lvt W 4u L 0.5u: gate on
IREF, holds trim near 0.25 V
and blocks when M30 wins} 6190 110 0 0 0.2 0.2 {}
T {lvt W 8u L 1.5u: 16 to 18 uA
at room, falls about 35% from
-20 to 70 C} 6190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M1 W=6 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 420 250 0 0 {name=M2 W=6 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2140 250 0 0 {name=M7 W=9.24 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} -120 210 0 0 {name=Cwiref
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=M3 W=2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 740 -300 0 0 {name=M4 W=2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -300 0 0 {name=M5 W=2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -300 0 0 {name=M6 W=2 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -300 0 0 {name=M31 W=1.89 L=3.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 1 {name=M8 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -300 0 0 {name=M9 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2380 250 0 0 {name=M10 W=0.84 L=2 nf=1 mult=96 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 2460 30 0 0 {name=Cwdref
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} 2700 250 0 0 {name=M16 W=0.84 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2700 120 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3020 250 0 0 {name=M18 W=0.84 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3020 120 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3340 250 0 0 {name=M20 W=0.84 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3340 120 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3660 250 0 0 {name=M22 W=0.84 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3660 120 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3980 250 0 0 {name=M24 W=0.84 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3980 120 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4300 250 0 0 {name=M26 W=0.84 L=2 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4300 120 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4620 250 0 0 {name=M28 W=0.84 L=2 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4620 120 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5240 -300 0 0 {name=M11 W=64 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5540 -300 0 0 {name=M12 W=64 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5860 -300 0 0 {name=M13 W=32 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 4980 70 0 0 {name=Cwsum
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 5640 -130 0 0 {name=Cwitune
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 5960 -130 0 0 {name=Cwiinj
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} 5240 120 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5240 250 0 0 {name=M14 W=7.17 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 6560 0 0 0 {name=M30 W=2.26 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6560 120 0 0 {name=M34 W=2.5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6100 120 0 0 {name=M33 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6100 250 0 0 {name=M32 W=8 L=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 250 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 250 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 240 3 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 440 0 1 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2160 0 1 0 {name=l14 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 2400 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2400 -100 1 0 {name=l16 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 2460 60 3 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 120 0 0 {name=l20 sig_type=std_logic lab=code[0]}
C {devices/lab_wire.sym} 2720 190 1 0 {name=l21 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 3040 250 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3040 120 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 120 0 0 {name=l24 sig_type=std_logic lab=code[1]}
C {devices/lab_wire.sym} 3040 190 1 0 {name=l25 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 3360 250 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3360 120 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 120 0 0 {name=l28 sig_type=std_logic lab=code[2]}
C {devices/lab_wire.sym} 3360 190 1 0 {name=l29 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 3680 250 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3680 120 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3640 120 0 0 {name=l32 sig_type=std_logic lab=code[3]}
C {devices/lab_wire.sym} 3680 190 1 0 {name=l33 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 4000 250 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4000 120 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3960 120 0 0 {name=l36 sig_type=std_logic lab=code[4]}
C {devices/lab_wire.sym} 4000 190 1 0 {name=l37 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 4320 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 120 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4280 120 0 0 {name=l40 sig_type=std_logic lab=code[5]}
C {devices/lab_wire.sym} 4320 190 1 0 {name=l41 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} 4640 250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4640 120 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4600 120 0 0 {name=l44 sig_type=std_logic lab=code[6]}
C {devices/lab_wire.sym} 4640 190 1 0 {name=l45 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 5260 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5560 -300 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5880 -300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 4900 40 0 0 {name=l49 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 4980 100 3 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5640 -100 3 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5960 -100 3 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5260 120 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5260 250 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6580 0 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 120 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 250 0 0 {name=l57 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 6540 0 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 5260 190 1 0 {name=l59 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 6580 -50 1 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6540 120 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 6580 120 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6080 120 0 0 {name=l61 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 6120 120 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6080 250 0 0 {name=l63 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 6120 250 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 6120 190 1 0 {name=l65 sig_type=std_logic lab=trim}
N 20 280 20 380 {lab=vss}
N -20 250 -20 320 {lab=iref}
N 440 280 440 380 {lab=vss}
N 400 250 400 320 {lab=iref}
N 2160 280 2160 380 {lab=vss}
N 2120 250 2120 320 {lab=iref}
N -160 180 -120 180 {lab=iref}
N -120 180 -60 180 {lab=iref}
N -60 180 20 180 {lab=iref}
N 20 180 20 220 {lab=iref}
N -60 180 -60 320 {lab=iref}
N -60 320 -20 320 {lab=iref}
N -20 320 400 320 {lab=iref}
N 400 320 2120 320 {lab=iref}
N 440 -270 440 -240 {lab=pbias}
N 440 -240 440 0 {lab=pbias}
N 440 0 440 220 {lab=pbias}
N 440 -240 380 -240 {lab=pbias}
N 380 -240 380 -370 {lab=pbias}
N 380 -370 400 -370 {lab=pbias}
N 440 -330 440 -420 {lab=vdd}
N 400 -300 400 -370 {lab=pbias}
N 760 -330 760 -420 {lab=vdd}
N 720 -300 720 -370 {lab=pbias}
N 760 -270 760 -160 {lab=ib_lna}
N 760 -160 900 -160 {lab=ib_lna}
N 1080 -330 1080 -420 {lab=vdd}
N 1040 -300 1040 -370 {lab=pbias}
N 1080 -270 1080 -160 {lab=ib_bal}
N 1080 -160 1220 -160 {lab=ib_bal}
N 1400 -330 1400 -420 {lab=vdd}
N 1360 -300 1360 -370 {lab=pbias}
N 1400 -270 1400 -160 {lab=ib_mix}
N 1400 -160 1540 -160 {lab=ib_mix}
N 400 -370 720 -370 {lab=pbias}
N 720 -370 1040 -370 {lab=pbias}
N 1040 -370 1360 -370 {lab=pbias}
N 1860 -330 1860 -420 {lab=vdd}
N 2280 -330 2280 -420 {lab=vdd}
N 2400 -330 2400 -420 {lab=vdd}
N 2320 -300 2340 -300 {lab=pfeed}
N 2340 -300 2360 -300 {lab=pfeed}
N 2280 -270 2280 -240 {lab=pfeed}
N 2280 -240 2280 -200 {lab=pfeed}
N 2280 -200 2160 -200 {lab=pfeed}
N 2160 -200 1860 -200 {lab=pfeed}
N 1860 -200 1860 -270 {lab=pfeed}
N 2160 -200 2160 0 {lab=pfeed}
N 2160 0 2160 220 {lab=pfeed}
N 2280 -240 2340 -240 {lab=pfeed}
N 2340 -240 2340 -300 {lab=pfeed}
N 2400 280 2400 380 {lab=vss}
N 2400 -270 2400 -100 {lab=dref}
N 2400 -100 2400 0 {lab=dref}
N 2400 0 2400 180 {lab=dref}
N 2400 180 2400 220 {lab=dref}
N 2400 180 2320 180 {lab=dref}
N 2320 180 2320 320 {lab=dref}
N 2320 320 2360 320 {lab=dref}
N 2360 250 2360 320 {lab=dref}
N 2400 0 2460 0 {lab=dref}
N 2720 150 2720 190 {lab=bit0}
N 2720 190 2720 220 {lab=bit0}
N 2720 280 2720 380 {lab=vss}
N 2680 250 2680 320 {lab=dref}
N 2720 90 2720 40 {lab=sum}
N 3040 150 3040 190 {lab=bit1}
N 3040 190 3040 220 {lab=bit1}
N 3040 280 3040 380 {lab=vss}
N 3000 250 3000 320 {lab=dref}
N 3040 90 3040 40 {lab=sum}
N 3360 150 3360 190 {lab=bit2}
N 3360 190 3360 220 {lab=bit2}
N 3360 280 3360 380 {lab=vss}
N 3320 250 3320 320 {lab=dref}
N 3360 90 3360 40 {lab=sum}
N 3680 150 3680 190 {lab=bit3}
N 3680 190 3680 220 {lab=bit3}
N 3680 280 3680 380 {lab=vss}
N 3640 250 3640 320 {lab=dref}
N 3680 90 3680 40 {lab=sum}
N 4000 150 4000 190 {lab=bit4}
N 4000 190 4000 220 {lab=bit4}
N 4000 280 4000 380 {lab=vss}
N 3960 250 3960 320 {lab=dref}
N 4000 90 4000 40 {lab=sum}
N 4320 150 4320 190 {lab=bit5}
N 4320 190 4320 220 {lab=bit5}
N 4320 280 4320 380 {lab=vss}
N 4280 250 4280 320 {lab=dref}
N 4320 90 4320 40 {lab=sum}
N 4640 150 4640 190 {lab=bit6}
N 4640 190 4640 220 {lab=bit6}
N 4640 280 4640 380 {lab=vss}
N 4600 250 4600 320 {lab=dref}
N 4640 90 4640 40 {lab=sum}
N 2360 320 2680 320 {lab=dref}
N 2680 320 3000 320 {lab=dref}
N 3000 320 3320 320 {lab=dref}
N 3320 320 3640 320 {lab=dref}
N 3640 320 3960 320 {lab=dref}
N 3960 320 4280 320 {lab=dref}
N 4280 320 4600 320 {lab=dref}
N 5260 -330 5260 -420 {lab=vdd}
N 5220 -300 5220 -370 {lab=sum}
N 5560 -330 5560 -420 {lab=vdd}
N 5520 -300 5520 -370 {lab=sum}
N 5880 -330 5880 -420 {lab=vdd}
N 5840 -300 5840 -370 {lab=sum}
N 5220 -370 5520 -370 {lab=sum}
N 5520 -370 5840 -370 {lab=sum}
N 5260 -270 5260 -240 {lab=sum}
N 5260 -240 5200 -240 {lab=sum}
N 5200 -240 5200 -370 {lab=sum}
N 5200 -370 5220 -370 {lab=sum}
N 5260 -240 5260 40 {lab=sum}
N 2720 40 3040 40 {lab=sum}
N 3040 40 3360 40 {lab=sum}
N 3360 40 3680 40 {lab=sum}
N 3680 40 4000 40 {lab=sum}
N 4000 40 4320 40 {lab=sum}
N 4320 40 4640 40 {lab=sum}
N 4640 40 4900 40 {lab=sum}
N 4900 40 4980 40 {lab=sum}
N 4980 40 5260 40 {lab=sum}
N 5560 -270 5560 -160 {lab=itune}
N 5560 -160 5640 -160 {lab=itune}
N 5640 -160 5700 -160 {lab=itune}
N 5880 -270 5880 -160 {lab=iinj}
N 5880 -160 5960 -160 {lab=iinj}
N 5960 -160 6020 -160 {lab=iinj}
N 5260 90 5260 40 {lab=sum}
N 5260 150 5260 190 {lab=base}
N 5260 190 5260 220 {lab=base}
N 6580 150 6580 190 {lab=trim}
N 6580 190 6120 190 {lab=trim}
N 6580 -30 6580 -50 {lab=vdd}
N 6580 30 6580 90 {}
N 5260 280 5260 380 {lab=vss}
N -160 -420 440 -420 {lab=vdd}
N 440 -420 760 -420 {lab=vdd}
N 760 -420 1080 -420 {lab=vdd}
N 1080 -420 1400 -420 {lab=vdd}
N 1400 -420 1860 -420 {lab=vdd}
N 1860 -420 2280 -420 {lab=vdd}
N 2280 -420 2400 -420 {lab=vdd}
N 2400 -420 5260 -420 {lab=vdd}
N 5260 -420 5560 -420 {lab=vdd}
N 5560 -420 5880 -420 {lab=vdd}
N -160 380 20 380 {lab=vss}
N 20 380 440 380 {lab=vss}
N 440 380 2160 380 {lab=vss}
N 2160 380 2400 380 {lab=vss}
N 2400 380 2720 380 {lab=vss}
N 2720 380 3040 380 {lab=vss}
N 3040 380 3360 380 {lab=vss}
N 3360 380 3680 380 {lab=vss}
N 3680 380 4000 380 {lab=vss}
N 4000 380 4320 380 {lab=vss}
N 4320 380 4640 380 {lab=vss}
N 4640 380 5260 380 {lab=vss}
N 5260 40 6120 40 {lab=sum}
N 6120 40 6120 90 {lab=sum}
N 6120 150 6120 190 {lab=trim}
N 6120 190 6120 220 {lab=trim}
N 6120 280 6120 380 {lab=vss}
N 5260 380 6120 380 {lab=vss}
