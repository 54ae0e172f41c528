v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
lna.sch   cascode LNA, inductively degenerated
================================================} -400 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -400 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -360 -360 0 0 {name=p2 lab=src}
C {devices/opin.sym} -360 -320 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -360 -280 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -360 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -360 -200 0 0 {name=p6 lab=vss}
T {Ports} -400 -440 0 0 0.2 0.2 {}
T {Signal path} -60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=gate}
T {42x42: 3.55 pF DC block, 10.7 times Ct with Cw_gate} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M1 W=199.8 L=0.15 nf=54 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l4 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l5 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l6 sig_type=std_logic lab=vss}
T {W 200u: Ct 0.32 pF with C2} 360 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 100 0 0 {name=C2 W=6.5 L=6.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 120 130 0 1 {name=l8 sig_type=std_logic lab=src}
T {6.5x6.5: 85 fF centres the match at 2.44 GHz} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M2 W=80 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W 80u: leaves M1 0.9 V of Vds} 360 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=R1 W=5.73 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {260 ohm: 10 mV at rf for -50 dBm} 740 -350 0 0 0.2 0.2 {}
T {Bias from ib} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 170 0 1 {name=l16 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 680 200 0 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 720 230 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l19 sig_type=std_logic lab=vss}
T {4/2: reference diode at 20 uA} 760 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M5 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l20 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l21 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {two of M4: 38 uA into M6} 1160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l25 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l26 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {L 0.5: small gate area, turns on fast} 1560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=M7 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l29 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l30 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {four of M6: 150 uA, charges the gate fast} 1960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=M3 W=37 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 420 0 1 {name=l32 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 680 450 0 0 {name=l33 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 720 480 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 450 0 1 {name=l35 sig_type=std_logic lab=vss}
T {ten fingers of M1: 1:5.4, 0.94 mA in M1} 760 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 450 0 0 {name=C4 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l36 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1100 480 0 1 {name=l37 sig_type=std_logic lab=vss}
T {15x15: 0.46 pF shorts M3 and M7 noise at RF} 1140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 450 0 0 {name=R2 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l38 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l39 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l40 sig_type=std_logic lab=vss}
T {2.6 kohm: 3.9 pF gate settles in 130 ns} 1540 400 0 0 0.2 0.2 {}
T {Estimated wire loads, 0.2 fF/um} 560 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 750 0 0 {name=Cw_gate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 720 0 1 {name=l41 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 700 780 0 1 {name=l42 sig_type=std_logic lab=vss}
T {estimated wire load, 50 um} 740 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 750 0 0 {name=Cw_src m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 720 0 1 {name=l43 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire load, 50 um} 1140 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 750 0 0 {name=Cw_cascode m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l45 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l46 sig_type=std_logic lab=vss}
T {estimated wire load, 20 um} 1540 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 750 0 0 {name=Cw_rf m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 720 0 1 {name=l47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1900 780 0 1 {name=l48 sig_type=std_logic lab=vss}
T {estimated wire load, 200 um to the core} 1940 700 0 0 0.2 0.2 {}
