v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
shm.sch   subharmonic mixer with RC low-pass
============================================================} -400 -300 0 0 0.2 0.2 {}
T {Ports} -400 -60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -360 0 0 0 {name=p1 lab=rfp}
C {devices/ipin.sym} -360 40 0 0 {name=p2 lab=rfn}
C {devices/ipin.sym} -360 80 0 0 {name=p3 lab=lop}
C {devices/ipin.sym} -360 120 0 0 {name=p4 lab=lon}
C {devices/opin.sym} -360 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -360 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -360 240 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -360 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -360 320 0 0 {name=p9 lab=vss}
T {Bias} -60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gdbl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {41 kohm: RF pair gates 0.41 V over the doubler gates} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RB2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 sig_type=std_logic lab=gdbl}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {15 kohm: doubler gates 0.15 V over bias_lo} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l7 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} -20 400 0 0 {name=l8 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {4/0.5: 0.7 V at 10 uA, reference for MT} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT W=80 L=0.5 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l11 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l14 sig_type=std_logic lab=vss}
T {20 fingers of MB: 0.2 mA, the doubler's mean current} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CT model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l15 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 0 830 0 0 {name=l16 sig_type=std_logic lab=vss}
T {40x40: 3.3 pF holds src at 2.44 GHz, so MT sets only the mean} 60 790 0 0 0.2 0.2 {}
T {LO doubler} 390 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=CC7 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l17 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 450 30 0 0 {name=l18 sig_type=std_logic lab=lop_ac}
T {16x16: 0.53 pF, LO coupling} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 200 0 0 {name=CC8 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 170 0 0 {name=l19 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 450 230 0 0 {name=l20 sig_type=std_logic lab=lon_ac}
T {matches CC7} 510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RS7 W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l21 sig_type=std_logic lab=lop_ac}
C {devices/lab_pin.sym} 900 30 0 0 {name=l22 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 880 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {1.9 kohm: with CS7, rounds the LO edges} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RS8 W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l24 sig_type=std_logic lab=lon_ac}
C {devices/lab_pin.sym} 900 230 0 0 {name=l25 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} 880 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {matches RS7} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=CS7 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l27 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {4.5x4.5: 44 fF, LO close to a sine} 1410 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 200 0 0 {name=CS8 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 170 0 0 {name=l29 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} 1350 230 0 0 {name=l30 sig_type=std_logic lab=vss}
T {matches CS7} 1410 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RG7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l31 sig_type=std_logic lab=gdbl}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l32 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l33 sig_type=std_logic lab=vss}
T {21 kohm: gate feed} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=RG8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l34 sig_type=std_logic lab=gdbl}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l35 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {21 kohm: gate feed} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=M7 W=30 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 -30 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l38 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 2270 30 0 0 {name=l39 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 2270 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {W 30u: 0.1 mA each at 0.2 V of Vds} 2310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 200 0 0 {name=M8 W=30 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 170 0 0 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2230 200 0 0 {name=l42 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} 2270 230 0 0 {name=l43 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 2270 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {matches M7, separate for mismatch} 2310 190 0 0 0.2 0.2 {}
T {RF pair} 390 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 400 0 0 {name=CC5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 370 0 0 {name=l45 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 450 430 0 0 {name=l46 sig_type=std_logic lab=gate5}
T {15x15: 0.47 pF, 87% of the RF at the gate} 510 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 600 0 0 {name=CC6 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 570 0 0 {name=l47 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 450 630 0 0 {name=l48 sig_type=std_logic lab=gate6}
T {matches CC5} 510 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=RG5 W=1.41 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l49 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 900 430 0 0 {name=l50 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 880 400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {7.7 kohm: gate feed, 11 nV/rtHz} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=RG6 W=1.41 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l52 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 900 630 0 0 {name=l53 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 880 600 0 0 {name=l54 sig_type=std_logic lab=vss}
T {7.7 kohm: gate feed} 960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 400 0 0 {name=M5 W=40 L=0.25 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 370 0 0 {name=l55 sig_type=std_logic lab=drain5}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l56 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 1370 430 0 0 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1370 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {W 40u L 0.25: low DIBL, light gate load} 1410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=M6 W=40 L=0.25 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 570 0 0 {name=l59 sig_type=std_logic lab=drain6}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l60 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 1370 630 0 0 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1370 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {matches M5, separate for mismatch} 1410 590 0 0 0.2 0.2 {}
T {Loads and low-pass} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=RL5 W=1.41 L=31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l64 sig_type=std_logic lab=drain5}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l65 sig_type=std_logic lab=vss}
T {7.4 kohm: 0.74 V drop at 0.1 mA} 1860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=RL6 W=1.41 L=31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l67 sig_type=std_logic lab=drain6}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {matches RL5} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 400 0 0 {name=RF5 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 370 0 0 {name=l69 sig_type=std_logic lab=drain5}
C {devices/lab_pin.sym} 2250 430 0 0 {name=l70 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2230 400 0 0 {name=l71 sig_type=std_logic lab=vss}
T {1 kohm: isolates the pin from the drain} 2310 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 600 0 0 {name=RF6 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 570 0 0 {name=l72 sig_type=std_logic lab=drain6}
C {devices/lab_pin.sym} 2250 630 0 0 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2230 600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {matches RF5} 2310 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=CF5 W=140 L=10 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l76 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l78 sig_type=std_logic lab=vss}
T {MOS gate 1400 um2: 11 pF sets the pole and moves little over corners} 2760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=CF6 W=140 L=10 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l80 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l82 sig_type=std_logic lab=vss}
T {matches CF5} 2760 590 0 0 0.2 0.2 {}
