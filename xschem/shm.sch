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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB W=0.35 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {37 kohm: RF pair gates 0.37 V above bias_lo} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB W=25 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l4 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {W 25u: 0.59 V at 10 uA, M7 and M8 near threshold} 60 190 0 0 0.2 0.2 {}
T {LO doubler} 390 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=CC7 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l8 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 450 30 0 0 {name=l9 sig_type=std_logic lab=lop_ac}
T {12x12: 0.3 pF, 5 times the gate side} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 200 0 0 {name=CC8 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 170 0 0 {name=l10 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 450 230 0 0 {name=l11 sig_type=std_logic lab=lon_ac}
T {matches CC7} 510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RS7 W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l12 sig_type=std_logic lab=lop_ac}
C {devices/lab_pin.sym} 900 30 0 0 {name=l13 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {1.9 kohm: with CS7, pole at 1.5 GHz} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RS8 W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l15 sig_type=std_logic lab=lon_ac}
C {devices/lab_pin.sym} 900 230 0 0 {name=l16 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} 880 200 0 0 {name=l17 sig_type=std_logic lab=vss}
T {matches RS7} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=CS7 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l18 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l19 sig_type=std_logic lab=vss}
T {4.5x4.5: 44 fF rounds the LO edges} 1410 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 200 0 0 {name=CS8 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 170 0 0 {name=l20 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} 1350 230 0 0 {name=l21 sig_type=std_logic lab=vss}
T {matches CS7} 1410 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RG7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l22 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l23 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {21 kohm: gate feed} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=RG8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l25 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l26 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {21 kohm: gate feed} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=M7 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 -30 0 0 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l29 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 2270 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {W 10u: 65 uA mean tail at 0.23 V LO} 2310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 200 0 0 {name=M8 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 170 0 0 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2230 200 0 0 {name=l33 sig_type=std_logic lab=gate8}
C {devices/lab_pin.sym} 2270 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {matches M7, separate for mismatch} 2310 190 0 0 0.2 0.2 {}
T {RF pair} 390 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 400 0 0 {name=CC5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 370 0 0 {name=l36 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 450 430 0 0 {name=l37 sig_type=std_logic lab=gate5}
T {14x14: 0.4 pF, 92% of the RF at the gate} 510 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 600 0 0 {name=CC6 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 570 0 0 {name=l38 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 450 630 0 0 {name=l39 sig_type=std_logic lab=gate6}
T {matches CC5} 510 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=RG5 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l40 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 900 430 0 0 {name=l41 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=vss}
T {21 kohm: gate feed} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=RG6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l43 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 900 630 0 0 {name=l44 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 880 600 0 0 {name=l45 sig_type=std_logic lab=vss}
T {21 kohm: gate feed} 960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 400 0 0 {name=M5 W=20 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 370 0 0 {name=l46 sig_type=std_logic lab=drain5}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l47 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 1370 430 0 0 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1370 400 0 0 {name=l49 sig_type=std_logic lab=vss}
T {W 20u L 0.25: weak inversion, low DIBL} 1410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=M6 W=20 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 570 0 0 {name=l50 sig_type=std_logic lab=drain6}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l51 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 1370 630 0 0 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1370 600 0 0 {name=l53 sig_type=std_logic lab=vss}
T {matches M5, separate for mismatch} 1410 590 0 0 0.2 0.2 {}
T {Loads and low-pass} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=RL5 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l55 sig_type=std_logic lab=drain5}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {25 kohm: 0.8 V drop sets the gain} 1860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=RL6 W=1.41 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l58 sig_type=std_logic lab=drain6}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l59 sig_type=std_logic lab=vss}
T {matches RL5} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 400 0 0 {name=RF5 W=0.69 L=33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 370 0 0 {name=l60 sig_type=std_logic lab=drain5}
C {devices/lab_pin.sym} 2250 430 0 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2230 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {16 kohm: with CF5 and 2 pF load, 2 MHz} 2310 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 600 0 0 {name=RF6 W=0.69 L=33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 570 0 0 {name=l63 sig_type=std_logic lab=drain6}
C {devices/lab_pin.sym} 2250 630 0 0 {name=l64 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2230 600 0 0 {name=l65 sig_type=std_logic lab=vss}
T {matches RF5} 2310 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 400 0 0 {name=CF5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l66 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l67 sig_type=std_logic lab=vss}
T {11x11: 0.26 pF, 82 ns with RL5, RF5, 2 pF} 2760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 600 0 0 {name=CF6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l68 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l69 sig_type=std_logic lab=vss}
T {matches CF5} 2760 590 0 0 0.2 0.2 {}
