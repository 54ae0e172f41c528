v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
bias_dac.sch   mirror bias and ring tuning DAC
========================================================} -300 -600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=code[6:0]}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=itune}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=iinj}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=ib_lna}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=ib_bal}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=ib_mix}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vss}
T {M30 and M31 take a share off the base and the unit feed that grows with vdd
and at the fast corner, because the ring runs faster there. Their gates sit at vss,
so the share is a PMOS current that follows no resistor. Gates on the IREF diode
left them below threshold at every corner but ff_hot_high.
Code 0 at ff_cold gives 24 uA, about the least at which the ring stays starved at
1.98 V, so the base must not shrink there. Below it the ring holds near 2.3 GHz at
ff_cold and stops at ff_hot_high.
itune settles about 70 ns after the supply ramp at tt and 80 ns at ff_cold.} -300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=6 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W 6u L 4u: IREF diode, strong inversion for matching} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 W=6 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 0 0 0 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as M1: 20 uA into M3} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 W=2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {8 units of 2u/1u: bias diode} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M4 W=2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l14 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {8 units, 1:1 with M3: 20 uA} 1520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M5 W=2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l18 sig_type=std_logic lab=ib_bal}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {8 units, 1:1 with M3: 20 uA} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M6 W=2 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l22 sig_type=std_logic lab=ib_mix}
C {devices/lab_pin.sym} 180 200 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {4 units, 1:2 with M3: 10 uA} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=M7 W=9.24 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 170 0 1 {name=l25 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 640 230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 200 0 0 {name=l27 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 640 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W 9.24u: 31 uA feed, full scale 31 uA at ss_cold and 22 uA at ff_cold} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M8 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l30 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l31 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {W 16u L 1u: feed diode, low overdrive keeps M7 saturated at 1.62 V} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=M9 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l34 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l35 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {W 16u L 1u: copies the feed into dref} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=M10 W=0.84 L=2 nf=1 mult=96 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l37 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l39 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {96 units of 0.84u/2u: about 220 nA a unit at tt} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M11 W=64 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l42 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 180 400 0 0 {name=l43 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 220 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {W 64u L 1u: low overdrive, so M14 and the bits stay saturated at 1.62 V} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=M12 W=64 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 430 0 1 {name=l46 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 600 400 0 0 {name=l47 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 640 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {same as M11: itune equals the sum} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M13 W=32 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l50 sig_type=std_logic lab=iinj}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l51 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W 32u L 1u: iinj, itune / 2} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=M14 W=12.9 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l53 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l55 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W 12.9u L 4u: 43 uA, M30 takes its share back} 1520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l57 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l58 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {matches the bit switches} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M30 W=1.13 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 570 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l62 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 180 600 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {W 1.13u L 2u: gate at vss, about 5 uA at 1.62 V ss
and 16 uA at 1.98 V ff off the base} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=M31 W=1.89 L=3.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 630 0 1 {name=l66 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 600 600 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {W 1.89u L 3.9u: the unit feed's share, so the LSB at ff_cold stays under 10 MHz} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M16 W=0.84 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l69 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l71 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {unit 0.84u/2u, about 220 nA, 1 unit. Four times the area of
0.42u/1u halves the unit mismatch and keeps the major carries monotonic} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l73 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l74 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l75 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {switch of bit 0} 1520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 600 0 0 {name=M18 W=0.84 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l77 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l79 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {2 units} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 770 0 1 {name=l81 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 220 830 0 1 {name=l82 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l83 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 220 800 0 1 {name=l84 sig_type=std_logic lab=vss}
T {switch of bit 1} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=M20 W=0.84 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 770 0 1 {name=l85 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 640 830 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 800 0 0 {name=l87 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 640 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {4 units} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l89 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l90 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l91 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l92 sig_type=std_logic lab=vss}
T {switch of bit 2} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=M22 W=0.84 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l93 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l95 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l96 sig_type=std_logic lab=vss}
T {8 units} 1520 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l97 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l98 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l99 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 1900 800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {switch of bit 3} 1940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M24 W=0.84 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 1 {name=l101 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l103 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l104 sig_type=std_logic lab=vss}
T {16 units} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 970 0 1 {name=l105 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l106 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l107 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
T {switch of bit 4} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M26 W=0.84 L=2 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l109 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l111 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l112 sig_type=std_logic lab=vss}
T {32 units} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l113 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l114 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l115 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {switch of bit 5} 1520 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1000 0 0 {name=M28 W=0.84 L=2 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 970 0 1 {name=l117 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l119 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1900 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {64 units} 1940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l121 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l122 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l123 sig_type=std_logic lab=code[6]}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {switch of bit 6} 260 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1200 0 0 {name=Cwitune
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l125 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l126 sig_type=std_logic lab=vss}
T {estimated wire load, 100 um on itune} 660 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1200 0 0 {name=Cwiinj
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l127 sig_type=std_logic lab=iinj}
C {devices/lab_pin.sym} 1040 1230 0 1 {name=l128 sig_type=std_logic lab=vss}
T {estimated wire load, 100 um on iinj} 1080 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 1200 0 0 {name=Cwsum
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l129 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l130 sig_type=std_logic lab=vss}
T {estimated wire load, 40 um on sum} 1500 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 1200 0 0 {name=Cwdref
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 1170 0 1 {name=l131 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1880 1230 0 1 {name=l132 sig_type=std_logic lab=vss}
T {estimated wire load, 40 um on dref} 1920 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1400 0 0 {name=Cwiref
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l133 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l134 sig_type=std_logic lab=vss}
T {estimated wire load, 40 um on iref} 240 1440 0 0 0.2 0.2 {}
