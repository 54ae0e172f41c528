v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
balun.sch   single-device RF active balun
================================================} -400 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -360 -360 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -360 -320 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -360 -280 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -360 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -360 -200 0 0 {name=p6 lab=vss}
T {Ports} -400 -440 0 0 0.2 0.2 {}
T {Splitter} -60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 sig_type=std_logic lab=gate}
T {30x30: 1.8 pF, 0.25 dB coupling loss} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R1 W=5.73 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
T {700 ohm: 2.9 dB differential gain} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M1 W=60 L=0.15 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l6 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l8 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
T {W 60u: gm 8.4 mS at 0.6 mA} 360 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=R2 W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l10 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {780 ohm: outp amplitude equal to outn} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C2 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 130 0 1 {name=l14 sig_type=std_logic lab=vss}
T {4.5x4.5: 40 fF matches the drain pole} 640 50 0 0 0.2 0.2 {}
T {Replica bias} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 270 0 1 {name=l15 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 680 300 0 0 {name=l16 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 720 330 0 1 {name=l17 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 720 300 0 1 {name=l18 sig_type=std_logic lab=vss}
T {one finger of M1: replica at 1:30} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 460 0 0 {name=R3 W=0.69 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 430 0 1 {name=l19 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 720 490 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 460 0 0 {name=l21 sig_type=std_logic lab=vss}
T {23 kohm, 30 times RS: 0.6 mA} 760 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R4 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 980 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {19 kohm: gate feed} 1040 250 0 0 0.2 0.2 {}
T {Wire loads} 1240 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 300 0 0 {name=Cw_in m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l101 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l102 sig_type=std_logic lab=vss}
T {estimated wire load} 1340 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 300 0 0 {name=Cw_gate m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l103 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l104 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 300 0 0 {name=Cw_outp m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l105 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l106 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 300 0 0 {name=Cw_outn m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l107 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l108 sig_type=std_logic lab=vss}
T {estimated wire load} 2540 290 0 0 0.2 0.2 {}
