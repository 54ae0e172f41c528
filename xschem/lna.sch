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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=gate}
T {45x45: 4.0 pF DC block, over ten times Ct} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M1 W=199.8 L=0.15 nf=54 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l4 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l5 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l6 sig_type=std_logic lab=vss}
T {W 200u: 0.28 pF of Ct, gm 19 mS at 1.2 mA} 360 -150 0 0 0.2 0.2 {}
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
T {W 80u: leaves M1 0.88 V of Vds} 360 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=R1 W=5.73 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {243 ohm: 21.7 dB gain, 0.29 V drop} 740 -350 0 0 0.2 0.2 {}
T {Gate bias} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M3 W=3.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 170 0 1 {name=l16 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 680 200 0 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 720 230 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l19 sig_type=std_logic lab=vss}
T {one finger of M1: 1:54 mirror} 760 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l20 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {10 kohm: gate feed, 2% of output noise} 1040 150 0 0 0.2 0.2 {}
