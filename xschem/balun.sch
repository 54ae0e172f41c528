v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
balun.sch   single-device RF active balun
================================================} -40 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} 80 -60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1160 20 0 0 {name=p2 lab=outp}
C {devices/opin.sym} 1160 -130 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} 280 220 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} 0 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -260 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -60 3 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 680 -200 0 0 {name=R1 W=5.73 L=11 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 660 -60 0 0 {name=M1 W=45 L=0.15 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 680 100 0 0 {name=R2 W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 50 0 0 {name=C2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 470 410 0 0 {name=R3 W=0.69 L=48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 470 100 2 1 {name=R4 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/capa.sym} 170 -30 0 0 {name=Cw_in m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 380 -30 0 0 {name=Cw_gate m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 960 50 0 0 {name=Cw_outp m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 960 -100 0 0 {name=Cw_outn m=1 value=8f footprint=1206 device="ceramic capacitor"}
T {Supplies} -40 -360 0 0 0.2 0.2 {}
T {Splitter} 80 -360 0 0 0.2 0.2 {}
N 80 -60 170 -60 {lab=in}
N 170 -60 250 -60 {lab=in}
N 310 -60 380 -60 {lab=gate}
N 380 -60 470 -60 {lab=gate}
N 470 -60 640 -60 {lab=gate}
N 470 -60 470 70 {lab=gate}
C {devices/lab_wire.sym} 540 -60 0 1 {name=l1 sig_type=std_logic lab=gate}
T {20x20: 0.8 pF, 0.5 dB loss, bias} 220 -160 0 0 0.2 0.2 {}
T {settles 100 ns after the LNA} 220 -140 0 0 0.2 0.2 {}
N 680 -170 680 -130 {lab=outn}
N 680 -130 680 -90 {lab=outn}
N 680 -130 960 -130 {lab=outn}
N 960 -130 1160 -130 {lab=outn}
N 680 -30 680 20 {lab=outp}
N 680 20 680 70 {lab=outp}
N 680 20 820 20 {lab=outp}
N 820 20 960 20 {lab=outp}
N 960 20 1160 20 {lab=outp}
C {devices/lab_pin.sym} 680 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 130 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 80 0 1 {name=l7 sig_type=std_logic lab=vss}
T {700 ohm: 2.3 dB differential gain} 760 -250 0 0 0.2 0.2 {}
T {W 45u: gm 7.4 mS at 0.58 mA,} 780 -100 0 0 0.2 0.2 {}
T {less load on rf than W 60u} 780 -80 0 0 0.2 0.2 {}
T {780 ohm: outp amplitude} 660 170 0 0 0.2 0.2 {}
T {equal to outn} 660 190 0 0 0.2 0.2 {}
T {4x4: 32 fF} 820 110 0 0 0.2 0.2 {}
T {matches the drain pole} 820 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {estimated wire load} 110 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {estimated wire load} 320 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 80 0 1 {name=l10 sig_type=std_logic lab=vss}
T {estimated wire load} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
T {estimated wire load} 1040 -110 0 0 0.2 0.2 {}
T {Replica bias} 280 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 450 100 0 0 {name=l12 sig_type=std_logic lab=vss}
N 470 130 470 220 {lab=ib}
N 470 220 470 270 {lab=ib}
N 280 220 400 220 {lab=ib}
N 400 220 470 220 {lab=ib}
N 400 220 400 300 {lab=ib}
N 400 300 430 300 {lab=ib}
N 470 330 470 380 {lab=replica}
C {devices/lab_pin.sym} 470 360 0 0 {name=l13 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 470 300 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 440 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 410 0 0 {name=l16 sig_type=std_logic lab=vss}
T {19 kohm: gate feed} 490 150 0 0 0.2 0.2 {}
T {one finger of M1: replica at 1:30} 580 290 0 0 0.2 0.2 {}
T {23 kohm, 30 times RS: 0.6 mA} 600 400 0 0 0.2 0.2 {}
