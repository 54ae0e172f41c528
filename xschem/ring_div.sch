v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ring_div.sch   divide-by-two current-starved ring
========================================================} -300 -600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inj}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=itune}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=iinj}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=ring}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
T {Stage 1 (M17, M12, M9, M4) carries M15 and drives n1.
Each ring node carries about 16 fF of gates and junctions.
The tap is n3, the input of stage 1. Each tap moves theta by
120 degrees at twice the LO, and n3 gives a rising step.} -300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W 2u L 0.25u: itune diode, same L as the starving devices, so the ratios hold at every corner} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 0 0 0 {name=l7 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 2u L 0.25u: copies itune into M3} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 W=4 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W 4u L 0.25u: PMOS diode, 4:1 to the starving devices of stages 1 and 2} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M17 W=16 L=0.25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l14 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l15 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {W 16u L 0.25u nf 4: 4 x itune, shared drains keep ps small} 1520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l19 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W 4u: gate load of the previous node} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l22 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l23 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 220 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W 2u: gate load of the previous node} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=M4 W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 170 0 1 {name=l25 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 640 230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 200 0 0 {name=l27 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 640 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W 0.42u L 0.25u: about 0.2 x itune beside the 2 x itune of M15.
A weak stage 1 fall gives the injection a larger share of the period} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M18 W=16 L=0.25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l30 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l31 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {W 16u L 0.25u nf 4: 4 x itune, shared drains keep ps small} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l33 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l34 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l35 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {W 4u: gate load of the previous node} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l37 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l38 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l39 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W 2u: gate load of the previous node} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M5 W=9 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 370 0 1 {name=l41 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 220 430 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l43 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 220 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W 9u L 0.25u nf 4: 4.5 x itune, makes up for the weak stage 1} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=M19 W=22 L=0.25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 430 0 1 {name=l46 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 600 400 0 0 {name=l47 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 640 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {W 22u L 0.25u nf 4: 5.5 x itune, so n3 reaches the rail with the balun on it} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l49 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l50 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l51 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W 4u: gate load of the previous node} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l53 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l54 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l55 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W 2u: gate load of the previous node} 1520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=M6 W=10 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l57 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l59 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {W 10u L 0.25u nf 4: 5 x itune, n3 also carries the LO balun} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 570 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 630 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l63 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 630 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 600 0 0 {name=l67 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 640 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l71 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 600 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l75 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 1520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 600 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l79 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 770 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 830 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l83 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 220 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=M15 W=16 L=0.25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 770 0 1 {name=l85 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 640 830 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 800 0 0 {name=l87 sig_type=std_logic lab=ginj}
C {devices/lab_pin.sym} 640 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {W 16u L 0.25u nf 2: 4 x iinj, nearly all of the stage 1 fall} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M16 W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l89 sig_type=std_logic lab=iinj}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l91 sig_type=std_logic lab=iinj}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W 4u L 0.25u: iinj diode, same L as M15} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 800 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l93 sig_type=std_logic lab=iinj}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l94 sig_type=std_logic lab=ginj}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l95 sig_type=std_logic lab=vss}
T {L 19u: 20 kohm, keeps the tone off M16} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 800 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 770 0 1 {name=l96 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 1880 830 0 1 {name=l97 sig_type=std_logic lab=ginj}
T {10u x 10u: 200 fF, 8 x the M15 gate} 1920 840 0 0 0.2 0.2 {}
