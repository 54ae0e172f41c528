v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ring_div.sch   divide-by-two current-starved ring
========================================================} -300 -600 0 0 0.2 0.2 {}
C {devices/ipin.sym} 600 -200 0 0 {name=p1 lab=inj}
C {devices/ipin.sym} -20 -40 0 0 {name=p2 lab=itune}
C {devices/ipin.sym} 600 -90 0 0 {name=p3 lab=iinj}
C {devices/opin.sym} 3740 -100 0 0 {name=p4 lab=ring}
C {devices/iopin.sym} -20 -320 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -20 160 0 1 {name=p6 lab=vss}
T {Stage 1 (M17, M12, M9, M4) carries M15 and drives n1.
Each ring node carries about 16 fF of gates and junctions.
The tap is the third node (ring), the input of stage 1. Each tap moves theta by
120 degrees at twice the LO, and this tap gives a rising step.} -300 -540 0 0 0.2 0.2 {}
T {W 2u L 0.25u: itune diode, same L as the starving devices,
so the ratios hold at every corner} -300 90 0 0 0.2 0.2 {}
T {W 2u L 0.25u: copies itune into M3} 300 40 0 0 0.2 0.2 {}
T {W 4u L 0.25u: PMOS diode, 4:1 to the starving devices of stages 1 and 2} 300 -260 0 0 0.2 0.2 {}
T {W 4u L 0.15u: iinj diode, same L as M15} 640 -150 0 0 0.2 0.2 {}
T {L 19u: 20 kohm, keeps the tone off M16} 960 70 0 0 0.2 0.2 {}
T {5u x 5u: 54 fF against the gate, so the gate sees 0.69
of the tone at inj and the raised LNA gain leaves the lock range} 1400 -50 0 0 0.2 0.2 {}
T {W 16u L 0.25u nf 4: 4 x itune, shared drains keep ps small} 1840 -260 0 0 0.2 0.2 {}
T {W 4u: gate load of the previous node} 1840 -160 0 0 0.2 0.2 {}
T {W 2u: gate load of the previous node} 1840 -60 0 0 0.2 0.2 {}
T {W 1.2u L 0.25u: about 0.6 x itune beside the 2 x itune of M15.
Keeps code 127 above 2.54 GHz at ss_cold, and leaves M15 enough
of stage 1's fall for 15 MHz a side at ss, 1.62 V, 70 C with low passives} 1840 40 0 0 0.2 0.2 {}
T {W 16u L 0.25u nf 4: 4 x itune, shared drains keep ps small} 2480 -260 0 0 0.2 0.2 {}
T {W 4u: gate load of the previous node} 2480 -160 0 0 0.2 0.2 {}
T {W 2u: gate load of the previous node} 2480 -60 0 0 0.2 0.2 {}
T {W 9u L 0.25u nf 4: 4.5 x itune, makes up for the weak stage 1} 2480 40 0 0 0.2 0.2 {}
T {W 22u L 0.25u nf 4: 5.5 x itune, so ring reaches the rail with the balun on it} 3120 -260 0 0 0.2 0.2 {}
T {W 4u: gate load of the previous node} 3120 -160 0 0 0.2 0.2 {}
T {W 2u: gate load of the previous node} 3120 -60 0 0 0.2 0.2 {}
T {W 10u L 0.25u nf 4: 5 x itune, ring also carries the LO balun} 3120 40 0 0 0.2 0.2 {}
T {W 16u L 0.15u nf 2: 4 x iinj, most of the stage 1 fall.
The short gate lowers its overdrive at the slow corners,
which narrows the spread of the lock range} 1560 100 0 0 0.2 0.2 {}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 2060 -400 0 0 0.2 0.2 {}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 2060 220 0 0 0.2 0.2 {}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 2700 -400 0 0 0.2 0.2 {}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 2700 220 0 0 0.2 0.2 {}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 3340 -400 0 0 0.2 0.2 {}
T {W 1u L 0.5u: gate capacitance, node near 16 fF} 3340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 1 {name=M1 W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 180 50 0 0 {name=M2 W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 180 -250 0 0 {name=M3 W=4 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 720 -40 0 1 {name=M16 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -10 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -250 0 0 {name=M17 W=16 L=0.25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -150 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -50 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 50 0 0 {name=M4 W=1.2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -250 0 0 {name=M18 W=16 L=0.25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -150 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -50 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2360 50 0 0 {name=M5 W=9 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -250 0 0 {name=M19 W=22 L=0.25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -150 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -50 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3000 50 0 0 {name=M6 W=10 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1520 50 0 0 {name=M15 W=16 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -390 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1940 230 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -390 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2580 230 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -390 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3220 230 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 50 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 50 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -250 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 200 -100 1 0 {name=l4 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1120 50 0 0 {name=l7 sig_type=std_logic lab=ginj}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l8 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l9 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1740 -250 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -150 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 50 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1740 -200 1 0 {name=l14 sig_type=std_logic lab=ps1}
C {devices/lab_wire.sym} 1740 0 1 0 {name=l15 sig_type=std_logic lab=ns1}
C {devices/lab_wire.sym} 2300 -100 0 0 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2340 -250 0 0 {name=l17 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 2340 50 0 0 {name=l18 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 2380 -250 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -150 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -50 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2380 -200 1 0 {name=l23 sig_type=std_logic lab=ps2}
C {devices/lab_wire.sym} 2380 0 1 0 {name=l24 sig_type=std_logic lab=ns2}
C {devices/lab_wire.sym} 2940 -100 0 0 {name=l25 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2980 -250 0 0 {name=l26 sig_type=std_logic lab=vpbias}
C {devices/lab_pin.sym} 2980 50 0 0 {name=l27 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3020 -200 1 0 {name=l32 sig_type=std_logic lab=ps3}
C {devices/lab_wire.sym} 3020 0 1 0 {name=l33 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1540 50 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -390 0 0 {name=l35 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1960 -390 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 -440 1 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l38 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1960 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 280 3 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 -390 0 0 {name=l41 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2600 -390 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 -440 1 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2560 230 0 0 {name=l44 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 280 3 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 -390 0 0 {name=l47 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 3240 -390 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3240 -440 1 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 230 0 0 {name=l50 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 3240 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3240 280 3 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -320 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 120 50 140 50 {lab=itune}
N 140 50 160 50 {lab=itune}
N 140 50 140 0 {lab=itune}
N 140 0 80 0 {lab=itune}
N 80 0 80 20 {lab=itune}
N -20 -40 80 -40 {lab=itune}
N 80 -40 80 0 {lab=itune}
N 200 -220 200 -180 {lab=vpbias}
N 200 -180 200 -100 {lab=vpbias}
N 200 -100 200 20 {lab=vpbias}
N 160 -250 140 -250 {lab=vpbias}
N 140 -250 140 -180 {lab=vpbias}
N 140 -180 200 -180 {lab=vpbias}
N 80 80 80 160 {lab=vss}
N 200 80 200 160 {lab=vss}
N -20 -320 200 -320 {lab=vdd}
N 200 -320 200 -280 {lab=vdd}
N 600 -90 700 -90 {lab=iinj}
N 700 -90 700 -70 {lab=iinj}
N 700 -90 760 -90 {lab=iinj}
N 760 -90 760 -40 {lab=iinj}
N 740 -40 760 -40 {lab=iinj}
N 760 -40 980 -40 {lab=iinj}
N 980 -40 980 -30 {lab=iinj}
N 700 -10 700 160 {lab=vss}
N 600 -200 1280 -200 {lab=inj}
N 1280 -200 1280 -40 {lab=inj}
N 1280 20 1280 50 {lab=ginj}
N 980 30 980 50 {lab=ginj}
N 980 50 1120 50 {lab=ginj}
N 1120 50 1280 50 {lab=ginj}
N 1280 50 1500 50 {lab=ginj}
N 1740 -280 1740 -320 {lab=vdd}
N 1740 -220 1740 -200 {lab=ps1}
N 1740 -200 1740 -180 {lab=ps1}
N 1740 -120 1740 -100 {lab=n1}
N 1740 -100 1740 -80 {lab=n1}
N 1700 -150 1700 -100 {lab=ring}
N 1700 -100 1700 -50 {lab=ring}
N 1740 -20 1740 0 {lab=ns1}
N 1740 0 1740 20 {lab=ns1}
N 1740 80 1740 160 {lab=vss}
N 1740 -100 2300 -100 {lab=n1}
N 2300 -100 2340 -100 {lab=n1}
N 2380 -280 2380 -320 {lab=vdd}
N 2380 -220 2380 -200 {lab=ps2}
N 2380 -200 2380 -180 {lab=ps2}
N 2380 -120 2380 -100 {lab=n2}
N 2380 -100 2380 -80 {lab=n2}
N 2340 -150 2340 -100 {lab=n1}
N 2340 -100 2340 -50 {lab=n1}
N 2380 -20 2380 0 {lab=ns2}
N 2380 0 2380 20 {lab=ns2}
N 2380 80 2380 160 {lab=vss}
N 2380 -100 2940 -100 {lab=n2}
N 2940 -100 2980 -100 {lab=n2}
N 3020 -280 3020 -320 {lab=vdd}
N 3020 -220 3020 -200 {lab=ps3}
N 3020 -200 3020 -180 {lab=ps3}
N 3020 -120 3020 -100 {lab=ring}
N 3020 -100 3020 -80 {lab=ring}
N 2980 -150 2980 -100 {lab=n2}
N 2980 -100 2980 -50 {lab=n2}
N 3020 -20 3020 0 {lab=ns3}
N 3020 0 3020 20 {lab=ns3}
N 3020 80 3020 160 {lab=vss}
N 3020 -100 3620 -100 {lab=ring}
N 3620 -100 3740 -100 {lab=ring}
N 3620 -100 3620 -520 {lab=ring}
N 3620 -520 1620 -520 {lab=ring}
N 1620 -520 1620 -100 {lab=ring}
N 1620 -100 1700 -100 {lab=ring}
N 1540 20 1540 0 {lab=ns1}
N 1540 0 1740 0 {lab=ns1}
N 1540 80 1540 160 {lab=vss}
N 1960 -420 1960 -440 {lab=vdd}
N 1960 -360 1960 -320 {lab=vdd}
N 1960 260 1960 280 {lab=vss}
N 1960 200 1960 160 {lab=vss}
N 2600 -420 2600 -440 {lab=vdd}
N 2600 -360 2600 -320 {lab=vdd}
N 2600 260 2600 280 {lab=vss}
N 2600 200 2600 160 {lab=vss}
N 3240 -420 3240 -440 {lab=vdd}
N 3240 -360 3240 -320 {lab=vdd}
N 3240 260 3240 280 {lab=vss}
N 3240 200 3240 160 {lab=vss}
N 1700 -320 1740 -320 {lab=vdd}
N 1740 -320 1960 -320 {lab=vdd}
N 1960 -320 2380 -320 {lab=vdd}
N 2380 -320 2600 -320 {lab=vdd}
N 2600 -320 3020 -320 {lab=vdd}
N 3020 -320 3240 -320 {lab=vdd}
N -20 160 80 160 {lab=vss}
N 80 160 200 160 {lab=vss}
N 200 160 700 160 {lab=vss}
N 700 160 1540 160 {lab=vss}
N 1540 160 1740 160 {lab=vss}
N 1740 160 1960 160 {lab=vss}
N 1960 160 2380 160 {lab=vss}
N 2380 160 2600 160 {lab=vss}
N 2600 160 3020 160 {lab=vss}
N 3020 160 3240 160 {lab=vss}
