v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
div_balun.sch   LO balun with input buffer
========================================================} -300 -600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -60 -40 0 0 {name=p1 lab=in}
C {devices/opin.sym} 780 30 0 0 {name=p2 lab=outp}
C {devices/opin.sym} 780 -80 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -60 -220 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -60 180 0 1 {name=p5 lab=vss}
T {W 1u: under 2 fF on the ring node} 210 -125 0 0 0.2 0.2 {}
T {W 0.5u: under 2 fF on the ring node} 210 15 0 0 0.2 0.2 {}
T {W 4u: switched, so RD and RS carry one current} 540 -50 0 0 0.2 0.2 {}
T {RD 1.6 kohm: 65 ps into 40 fF} 540 -170 0 0 0.2 0.2 {}
T {RS equal to RD for equal swings} 540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -110 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 30 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 420 -150 0 0 {name=R1 W=1.41 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 90 0 0 {name=R2 W=1.41 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 260 -40 0 0 {name=l3 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 90 0 0 {name=l6 sig_type=std_logic lab=vss}
N -60 -40 80 -40 {lab=in}
N 80 -110 80 -40 {lab=in}
N 80 -40 80 30 {lab=in}
N 120 -80 120 -40 {lab=drive}
N 120 -40 120 0 {lab=drive}
N 120 -40 260 -40 {lab=drive}
N 260 -40 380 -40 {lab=drive}
N 420 -120 420 -80 {lab=outn}
N 420 -80 420 -70 {lab=outn}
N 420 -80 780 -80 {lab=outn}
N 420 -10 420 30 {lab=outp}
N 420 30 420 60 {lab=outp}
N 420 30 780 30 {lab=outp}
N -60 -220 120 -220 {lab=vdd}
N 120 -220 420 -220 {lab=vdd}
N 120 -140 120 -220 {lab=vdd}
N 420 -180 420 -220 {lab=vdd}
N -60 180 120 180 {lab=vss}
N 120 180 420 180 {lab=vss}
N 120 60 120 180 {lab=vss}
N 420 120 420 180 {lab=vss}
