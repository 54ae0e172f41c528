v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
shm.sch   subharmonic mixer with RC low-pass
============================================================} 160 -520 0 0 0.2 0.2 {}
C {devices/ipin.sym} 620 60 0 0 {name=p1 lab=rfp}
C {devices/ipin.sym} 1420 60 0 1 {name=p2 lab=rfn}
C {devices/ipin.sym} 160 300 0 0 {name=p3 lab=lop}
C {devices/ipin.sym} 1880 300 0 1 {name=p4 lab=lon}
C {devices/opin.sym} 1560 -100 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 480 -100 0 1 {name=p6 lab=outn}
C {devices/ipin.sym} 540 440 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} 200 -360 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 200 -320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 440 3 0 {name=RB1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 740 490 0 0 {name=RB2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 760 580 0 1 {name=MB W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 580 0 0 {name=MT W=80 L=0.5 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 450 0 0 {name=CT model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 300 3 0 {name=CC7 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 300 1 1 {name=CC8 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 440 300 3 0 {name=RS7 W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1600 300 1 1 {name=RS8 W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 330 0 0 {name=CS7 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 330 0 1 {name=CS8 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 740 330 2 0 {name=RG7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 330 2 1 {name=RG8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M7 W=30 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 1 {name=M8 W=30 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 60 3 0 {name=CC5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 60 1 1 {name=CC6 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 800 110 2 1 {name=RG5 W=1.41 L=32 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1240 110 2 0 {name=RG6 W=1.41 L=32 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M5 W=40 L=0.25 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1140 60 0 1 {name=M6 W=40 L=0.25 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 920 -170 0 0 {name=RL5 W=1.41 L=31 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 -170 0 1 {name=RL6 W=1.41 L=31 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 640 -100 1 0 {name=RF5 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 3 1 {name=RF6 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 540 -160 0 1 {name=CF5 W=140 L=10 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=CF6 W=140 L=10 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Supplies} 160 -420 0 0 0.2 0.2 {}
T {Loads and low-pass} 820 -420 0 0 0.2 0.2 {}
T {RF pair} 420 10 0 0 0.2 0.2 {}
T {LO doubler} 160 160 0 0 0.2 0.2 {}
T {Bias} 380 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -170 0 1 {name=l4 sig_type=std_logic lab=vss}
N 640 -120 640 -150 {lab=vss}
N 1400 -120 1400 -150 {lab=vss}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -190 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
N 920 -140 920 -100 {lab=drain5}
N 920 -100 920 30 {lab=drain5}
N 1120 -140 1120 -100 {lab=drain6}
N 1120 -100 1120 30 {lab=drain6}
N 920 -100 670 -100 {lab=drain5}
N 1120 -100 1370 -100 {lab=drain6}
C {devices/lab_wire.sym} 870 -100 0 1 {name=l13 sig_type=std_logic lab=drain5}
C {devices/lab_wire.sym} 1170 -100 0 0 {name=l14 sig_type=std_logic lab=drain6}
N 610 -100 610 -160 {lab=outn}
N 610 -160 560 -160 {lab=outn}
N 1430 -100 1430 -160 {lab=outp}
N 1430 -160 1480 -160 {lab=outp}
N 610 -100 480 -100 {lab=outn}
N 1430 -100 1560 -100 {lab=outp}
T {7.4 kohm: 0.74 V} 780 -300 0 0 0.2 0.2 {}
T {drop at 0.1 mA} 780 -280 0 0 0.2 0.2 {}
T {matches RL5} 1132 -300 0 0 0.2 0.2 {}
T {1 kohm: isolates} 420 -60 0 0 0.2 0.2 {}
T {the pin from the drain} 420 -40 0 0 0.2 0.2 {}
T {matches RF5} 1444 -60 0 0 0.2 0.2 {}
T {MOS gate 1400 um2: 11 pF sets the pole} 280 -260 0 0 0.2 0.2 {}
T {and moves little over corners} 280 -240 0 0 0.2 0.2 {}
T {matches CF5} 1456 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 110 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 110 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 140 0 1 {name=l19 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l20 sig_type=std_logic lab=ib}
N 620 60 690 60 {lab=rfp}
N 1420 60 1350 60 {lab=rfn}
N 750 60 800 60 {lab=gate5}
N 800 60 880 60 {lab=gate5}
N 1290 60 1240 60 {lab=gate6}
N 1240 60 1160 60 {lab=gate6}
N 800 60 800 80 {lab=gate5}
N 1240 60 1240 80 {lab=gate6}
C {devices/lab_wire.sym} 840 60 0 1 {name=l21 sig_type=std_logic lab=gate5}
C {devices/lab_wire.sym} 1200 60 0 0 {name=l22 sig_type=std_logic lab=gate6}
N 920 90 920 130 {lab=tail}
N 920 130 1020 130 {lab=tail}
N 1120 90 1120 130 {lab=tail}
N 1120 130 1020 130 {lab=tail}
N 1020 130 1020 230 {lab=tail}
N 920 270 920 230 {lab=tail}
N 920 230 1020 230 {lab=tail}
N 1120 270 1120 230 {lab=tail}
N 1120 230 1020 230 {lab=tail}
C {devices/lab_wire.sym} 970 130 0 1 {name=l23 sig_type=std_logic lab=tail}
T {W 40u L 0.25:} 760 -50 0 0 0.2 0.2 {}
T {low DIBL,} 760 -30 0 0 0.2 0.2 {}
T {light gate load} 760 -10 0 0 0.2 0.2 {}
T {matches M5,} 1160 -50 0 0 0.2 0.2 {}
T {separate} 1160 -30 0 0 0.2 0.2 {}
T {for mismatch} 1160 -10 0 0 0.2 0.2 {}
T {15x15: 0.47 pF,} 480 100 0 0 0.2 0.2 {}
T {87% of the RF at the gate} 480 120 0 0 0.2 0.2 {}
T {matches CC5} 1360 100 0 0 0.2 0.2 {}
T {7.7 kohm: gate feed,} 600 150 0 0 0.2 0.2 {}
T {11 nV/rtHz} 600 170 0 0 0.2 0.2 {}
T {7.7 kohm: gate feed} 1280 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l25 sig_type=std_logic lab=vss}
N 440 320 440 350 {lab=vss}
N 1600 320 1600 350 {lab=vss}
C {devices/lab_pin.sym} 440 350 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 360 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 330 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 360 0 0 {name=l32 sig_type=std_logic lab=gdbl}
N 160 300 230 300 {lab=lop}
N 1880 300 1810 300 {lab=lon}
N 290 300 410 300 {lab=lop_ac}
N 1750 300 1630 300 {lab=lon_ac}
C {devices/lab_wire.sym} 320 300 0 1 {name=l33 sig_type=std_logic lab=lop_ac}
C {devices/lab_wire.sym} 1720 300 0 0 {name=l34 sig_type=std_logic lab=lon_ac}
N 470 300 580 300 {lab=gate7}
N 580 300 740 300 {lab=gate7}
N 740 300 880 300 {lab=gate7}
N 1570 300 1460 300 {lab=gate8}
N 1460 300 1300 300 {lab=gate8}
N 1300 300 1160 300 {lab=gate8}
N 580 300 580 300 {lab=gate7}
N 1460 300 1460 300 {lab=gate8}
C {devices/lab_wire.sym} 820 300 0 1 {name=l35 sig_type=std_logic lab=gate7}
C {devices/lab_wire.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=gate8}
N 920 330 920 370 {lab=src}
N 920 370 1020 370 {lab=src}
N 1120 330 1120 370 {lab=src}
N 1120 370 1020 370 {lab=src}
C {devices/lab_wire.sym} 970 370 0 1 {name=l37 sig_type=std_logic lab=src}
T {16x16: 0.53 pF,} 200 210 0 0 0.2 0.2 {}
T {LO coupling} 200 230 0 0 0.2 0.2 {}
T {matches CC7} 1720 210 0 0 0.2 0.2 {}
T {1.9 kohm: with CS7,} 360 210 0 0 0.2 0.2 {}
T {rounds the LO edges} 360 230 0 0 0.2 0.2 {}
T {matches RS7} 1528 210 0 0 0.2 0.2 {}
T {4.5x4.5: 44 fF,} 540 210 0 0 0.2 0.2 {}
T {LO close to a sine} 540 230 0 0 0.2 0.2 {}
T {matches CS7} 1356 210 0 0 0.2 0.2 {}
T {W 30u: 0.1 mA each} 720 210 0 0 0.2 0.2 {}
T {at 0.2 V of Vds} 720 230 0 0 0.2 0.2 {}
T {matches M7,} 1176 210 0 0 0.2 0.2 {}
T {separate for mismatch} 1176 230 0 0 0.2 0.2 {}
T {21 kohm: gate feed} 760 390 0 0 0.2 0.2 {}
T {21 kohm: gate feed} 1136 390 0 0 0.2 0.2 {}
N 540 440 630 440 {lab=ib}
N 740 360 740 440 {lab=gdbl}
N 740 440 740 460 {lab=gdbl}
N 690 440 740 440 {lab=gdbl}
C {devices/lab_wire.sym} 740 410 0 1 {name=l38 sig_type=std_logic lab=gdbl}
N 660 460 660 490 {lab=vss}
C {devices/lab_pin.sym} 660 490 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 490 0 0 {name=l40 sig_type=std_logic lab=vss}
N 740 520 740 540 {lab=bias_lo}
N 740 540 740 550 {lab=bias_lo}
N 740 540 860 540 {lab=bias_lo}
N 860 540 860 580 {lab=bias_lo}
N 780 580 860 580 {lab=bias_lo}
N 860 580 980 580 {lab=bias_lo}
C {devices/lab_wire.sym} 800 540 0 1 {name=l41 sig_type=std_logic lab=bias_lo}
N 1020 370 1020 420 {lab=src}
N 1020 420 1020 550 {lab=src}
N 1020 420 1080 420 {lab=src}
C {devices/lab_pin.sym} 740 610 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 580 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l46 sig_type=std_logic lab=vss}
T {41 kohm: RF pair gates} 400 480 0 0 0.2 0.2 {}
T {0.41 V over the doubler gates} 400 500 0 0 0.2 0.2 {}
T {15 kohm: doubler gates} 800 460 0 0 0.2 0.2 {}
T {0.15 V over bias_lo} 800 480 0 0 0.2 0.2 {}
T {4/0.5: 0.7 V at 10 uA,} 580 640 0 0 0.2 0.2 {}
T {reference for MT} 580 660 0 0 0.2 0.2 {}
T {20 fingers of MB: 0.2 mA,} 1080 600 0 0 0.2 0.2 {}
T {the doubler's mean current} 1080 620 0 0 0.2 0.2 {}
T {40x40: 3.3 pF holds src at 2.44 GHz,} 1160 460 0 0 0.2 0.2 {}
T {so MT sets only the mean} 1160 480 0 0 0.2 0.2 {}
