v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
div_balun.sch   LO balun with input buffer
========================================================} -300 -600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W 1u: under 2 fF on the ring node} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 0.5u: under 2 fF on the ring node} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W 4u: switched, so RD and RS carry one current} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 0 0 0 {name=R1 W=1.41 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {RD 1.6 kohm: 65 ps into 40 fF} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 0 0 0 {name=R2 W=1.41 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {RS equal to RD for equal swings} 1920 40 0 0 0.2 0.2 {}
