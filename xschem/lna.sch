v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
lna.sch   cascode LNA, inductively degenerated
================================================} -40 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} 380 -60 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 1020 200 0 0 {name=p2 lab=src}
C {devices/opin.sym} 1640 -280 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -20 420 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} 0 -380 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -340 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -60 3 0 {name=C1 W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=M1 W=199.8 L=0.15 nf=54 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2 W=6.5 L=6.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -220 0 0 {name=M2 W=80 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1020 -340 0 0 {name=R1 W=5.73 L=9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 120 500 0 1 {name=M4 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=M5 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 360 300 0 1 {name=M6 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 620 300 0 0 {name=M7 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 620 500 0 0 {name=M3 W=37 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 430 0 0 {name=C4 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 780 300 2 1 {name=R2 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/capa.sym} 640 -30 0 0 {name=Cw_gate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1420 90 0 0 {name=Cw_src m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1420 -110 0 0 {name=Cw_cascode m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1420 -250 0 0 {name=Cw_rf m=1 value=40f footprint=1206 device="ceramic capacitor"}
T {Supplies} -40 -440 0 0 0.2 0.2 {}
T {Signal path} 380 -440 0 0 0.2 0.2 {}
N 380 -60 470 -60 {lab=in}
N 530 -60 640 -60 {lab=gate}
N 640 -60 780 -60 {lab=gate}
N 780 -60 900 -60 {lab=gate}
N 900 -60 980 -60 {lab=gate}
N 900 -60 900 -30 {lab=gate}
N 780 -60 780 270 {lab=gate}
C {devices/lab_wire.sym} 720 -60 0 1 {name=l1 sig_type=std_logic lab=gate}
T {42x42: 3.55 pF DC block,} 420 -170 0 0 0.2 0.2 {}
T {10.7 times Ct with Cw_gate} 420 -150 0 0 0.2 0.2 {}
T {6.5x6.5: 85 fF centres} 840 80 0 0 0.2 0.2 {}
T {the match at 2.44 GHz} 840 100 0 0 0.2 0.2 {}
N 1020 -190 1020 -140 {lab=cascode}
N 1020 -140 1020 -90 {lab=cascode}
N 1020 -140 1420 -140 {lab=cascode}
C {devices/lab_wire.sym} 1300 -140 0 1 {name=l2 sig_type=std_logic lab=cascode}
N 1020 -310 1020 -280 {lab=out}
N 1020 -280 1020 -250 {lab=out}
N 1020 -280 1420 -280 {lab=out}
N 1420 -280 1640 -280 {lab=out}
N 1020 -30 1020 60 {lab=src}
N 1020 60 1020 200 {lab=src}
N 900 30 900 60 {lab=src}
N 900 60 1020 60 {lab=src}
N 1020 60 1420 60 {lab=src}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -340 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l7 sig_type=std_logic lab=vss}
T {580 ohm: rf node set by its 190 fF,} 1140 -400 0 0 0.2 0.2 {}
T {M2 keeps 0.27 V over Vdsat at ss_hot} 1140 -380 0 0 0.2 0.2 {}
T {W 80u: leaves M1 0.9 V of Vds} 1140 -240 0 0 0.2 0.2 {}
T {W 200u: Ct 0.32 pF with C2} 1140 -80 0 0 0.2 0.2 {}
T {Wire loads, 0.2 fF/um} 1500 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {estimated wire load, 200 um to the core} 1500 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l9 sig_type=std_logic lab=vss}
T {estimated wire load, 20 um} 1500 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l10 sig_type=std_logic lab=vss}
T {estimated wire load, 50 um} 1500 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {estimated wire load, 50 um} 580 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 300 0 0 {name=l12 sig_type=std_logic lab=vss}
N 780 330 780 400 {lab=bias}
T {2.6 kohm: 3.9 pF gate} 880 280 0 0 0.2 0.2 {}
T {settles in 130 ns} 880 300 0 0 0.2 0.2 {}
T {Bias from ib} -40 160 0 0 0.2 0.2 {}
N -20 420 100 420 {lab=ib}
N 100 420 100 470 {lab=ib}
N 100 420 220 420 {lab=ib}
N 220 420 220 500 {lab=ib}
N 140 500 220 500 {lab=ib}
N 220 500 300 500 {lab=ib}
N 340 330 340 400 {lab=pmirror}
N 340 400 340 470 {lab=pmirror}
N 340 400 480 400 {lab=pmirror}
N 480 400 480 300 {lab=pmirror}
N 380 300 480 300 {lab=pmirror}
N 480 300 600 300 {lab=pmirror}
C {devices/lab_wire.sym} 420 400 0 1 {name=l13 sig_type=std_logic lab=pmirror}
N 640 330 640 400 {lab=bias}
N 640 400 640 430 {lab=bias}
N 640 430 640 470 {lab=bias}
N 640 430 560 430 {lab=bias}
N 560 430 560 500 {lab=bias}
N 560 500 600 500 {lab=bias}
N 640 400 780 400 {lab=bias}
N 780 400 900 400 {lab=bias}
N 900 400 900 400 {lab=bias}
C {devices/lab_wire.sym} 720 400 0 1 {name=l14 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 100 530 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 500 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 530 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 500 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 530 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 500 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 460 0 1 {name=l25 sig_type=std_logic lab=vss}
T {4/2: reference diode at 20 uA} -60 580 0 0 0.2 0.2 {}
T {two of M4: 38 uA into M6} 260 580 0 0 0.2 0.2 {}
T {L 0.5: small gate area,} 220 200 0 0 0.2 0.2 {}
T {turns on fast} 220 220 0 0 0.2 0.2 {}
T {four of M6: 150 uA,} 560 200 0 0 0.2 0.2 {}
T {charges the gate fast} 560 220 0 0 0.2 0.2 {}
T {ten fingers of M1: 1:5.4,} 560 580 0 0 0.2 0.2 {}
T {0.94 mA in M1} 560 600 0 0 0.2 0.2 {}
T {15x15: 0.46 pF shorts} 1100 420 0 0 0.2 0.2 {}
T {M3 and M7 noise at RF} 1100 440 0 0 0.2 0.2 {}
