v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
bias_dac.sch   mirror bias and ring tuning DAC
========================================================} -300 -600 0 0 0.2 0.2 {}
T {R1 and M8 take a share off the DAC reference that grows with vdd,
because the ring runs faster at high supply. The reference node carries
about 1 pF of unit gates and settles 120 ns after the supply ramp.} -300 -180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=code[6:0]}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=itune}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=iinj}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=ib_lna}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=ib_bal}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=ib_mix}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l12 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {4 x 2u/1u: 5 uA a unit, low overdrive} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 0 0 0 {name=l20 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 640 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {4 units: 20 uA into M3} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 W=4 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {4 x 4u/1u: leaves 0.35 V on M2 at 1.62 V} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M4 W=4 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l31 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {4 units: 20 uA} 1520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M5 W=4 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l37 sig_type=std_logic lab=ib_bal}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {4 units: 20 uA} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M6 W=4 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l43 sig_type=std_logic lab=ib_mix}
C {devices/lab_pin.sym} 180 200 0 0 {name=l44 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 200 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {2 units: 10 uA} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=M7 W=4 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 170 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 230 0 1 {name=l49 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 600 200 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 200 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {3 units: 15 uA into the DAC reference} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=R1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l55 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {160 kohm: 7 uA at 1.8 V, more at high vdd} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=M8 W=1 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l59 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l61 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l62 sig_type=std_logic lab=vss}
T {8 x 1u/1u: low Vgs, so vdd sets the share} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=M9 W=1 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l65 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l67 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {takes the share off the DAC reference} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=237 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 370 0 1 {name=l71 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 220 430 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l73 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 220 400 0 1 {name=l74 sig_type=std_logic lab=vss}
T {237 units: 34 nA a unit at code 64} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=M11 W=4 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 370 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 430 0 1 {name=l78 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 600 400 0 0 {name=l79 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 640 400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {4 x 4u/1u: DAC sum} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M12 W=4 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l84 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l85 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {8 units: itune, twice the sum} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 400 0 0 {name=M13 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l90 sig_type=std_logic lab=iinj}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l91 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1 unit: iinj, itune / 8} 1520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=284 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l95 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l97 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l98 sig_type=std_logic lab=vss}
T {284 units: code 0 current} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=284 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 570 0 1 {name=l101 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 220 630 0 1 {name=l102 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 180 600 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {always on, matches the bit switches} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 570 0 1 {name=l107 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 640 630 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 600 0 0 {name=l109 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 640 600 0 1 {name=l110 sig_type=std_logic lab=vss}
T {1 units} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l113 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l114 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l115 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l116 sig_type=std_logic lab=vss}
T {switch of bit 0} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l119 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l121 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l122 sig_type=std_logic lab=vss}
T {2 units} 1520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 600 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l125 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l126 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l127 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l128 sig_type=std_logic lab=vss}
T {switch of bit 1} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 770 0 1 {name=l131 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 220 830 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l133 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 220 800 0 1 {name=l134 sig_type=std_logic lab=vss}
T {4 units} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 770 0 1 {name=l137 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 640 830 0 1 {name=l138 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 600 800 0 0 {name=l139 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 640 800 0 1 {name=l140 sig_type=std_logic lab=vss}
T {switch of bit 2} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l143 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l145 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l146 sig_type=std_logic lab=vss}
T {8 units} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l149 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l150 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l151 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l152 sig_type=std_logic lab=vss}
T {switch of bit 3} 1520 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=M24 W=0.42 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l155 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l157 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1900 800 0 1 {name=l158 sig_type=std_logic lab=vss}
T {16 units} 1940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 1 {name=l161 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l162 sig_type=std_logic lab=bit4}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l163 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l164 sig_type=std_logic lab=vss}
T {switch of bit 4} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 970 0 1 {name=l167 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l169 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l170 sig_type=std_logic lab=vss}
T {32 units} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l173 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l174 sig_type=std_logic lab=bit5}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l175 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l176 sig_type=std_logic lab=vss}
T {switch of bit 5} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=M28 W=0.42 L=0.5 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l179 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l181 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l182 sig_type=std_logic lab=vss}
T {64 units} 1520 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1000 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 970 0 1 {name=l185 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l186 sig_type=std_logic lab=bit6}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l187 sig_type=std_logic lab=code[6]}
C {devices/lab_pin.sym} 1900 1000 0 1 {name=l188 sig_type=std_logic lab=vss}
T {switch of bit 6} 1940 1040 0 0 0.2 0.2 {}
