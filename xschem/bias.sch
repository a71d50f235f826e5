v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier} -60 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP3 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=gate_p}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {Core mirror, 5 uA per branch} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MP4 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 320 -570 0 1 {name=l7 lab=gate_n}
C {lab_pin.sym} 320 -600 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MN2 L=2 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l9 lab=gate_p}
C {lab_pin.sym} -20 -350 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 20 -320 0 1 {name=l11 lab=source}
C {lab_pin.sym} 20 -350 0 1 {name=l12 lab=VSS}
T {K = 8, weak inversion} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=MN1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l13 lab=gate_n}
C {lab_pin.sym} 280 -350 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 320 -320 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -350 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -150 0 0 {name=RC1 L=122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -180 0 1 {name=l17 lab=source}
C {lab_pin.sym} 0 -120 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -150 0 0 {name=RC2 L=122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -180 0 1 {name=l20 lab=source}
C {lab_pin.sym} 100 -120 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 80 -150 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -150 0 0 {name=RC3 L=122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -180 0 1 {name=l23 lab=source}
C {lab_pin.sym} 200 -120 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 180 -150 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -150 0 0 {name=RC4 L=122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -180 0 1 {name=l26 lab=source}
C {lab_pin.sym} 300 -120 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 280 -150 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -150 0 0 {name=RC5 L=122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -180 0 1 {name=l29 lab=source}
C {lab_pin.sym} 400 -120 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 380 -150 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -150 0 0 {name=RC6 L=122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -180 0 1 {name=l32 lab=source}
C {lab_pin.sym} 500 -120 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 480 -150 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -150 0 0 {name=RC7 L=122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -180 0 1 {name=l35 lab=source}
C {lab_pin.sym} 600 -120 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 580 -150 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -150 0 0 {name=RC8 L=122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -180 0 1 {name=l38 lab=source}
C {lab_pin.sym} 700 -120 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 680 -150 0 0 {name=l40 lab=VSS}
T {Eight RD units in parallel set 5 uA through n Vt ln K / R} -60 -80 0 0 0.2 0.2 {}
T {Separate instances because the kit resistor ignores mult in ngspice} -60 -55 0 0 0.2 0.2 {}
T {Start-up} 640 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MPSU L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 680 -600 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 720 -570 0 1 {name=l43 lab=start}
C {lab_pin.sym} 720 -600 0 1 {name=l44 lab=VDD}
T {Weak pull-up, well under 1 uA} 760 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -350 0 0 {name=MNST L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=l45 lab=start}
C {lab_pin.sym} 680 -350 0 0 {name=l46 lab=gate_n}
C {lab_pin.sym} 720 -320 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 -350 0 1 {name=l48 lab=VSS}
T {Core copy pulls start low once running} 760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MNSU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 1 {name=l49 lab=gate_p}
C {lab_pin.sym} 980 -450 0 0 {name=l50 lab=start}
C {lab_pin.sym} 1020 -420 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 -450 0 1 {name=l52 lab=VSS}
T {Pulls PMOS gates down while start is high} 1060 -470 0 0 0.2 0.2 {}
T {bias_ok detector} 1340 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPD L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1380 -600 0 0 {name=l54 lab=gate_p}
C {lab_pin.sym} 1420 -570 0 1 {name=l55 lab=ok_raw}
C {lab_pin.sym} 1420 -600 0 1 {name=l56 lab=VDD}
T {Quarter copy of core current} 1460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -350 0 0 {name=MND L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -380 0 1 {name=l57 lab=ok_raw}
C {lab_pin.sym} 1380 -350 0 0 {name=l58 lab=gate_n}
C {lab_pin.sym} 1420 -320 0 1 {name=l59 lab=detect}
C {lab_pin.sym} 1420 -350 0 1 {name=l60 lab=VSS}
T {Half-current replica of the core, so ok_raw trips at half the final current} 1460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -150 0 0 {name=RD L=122 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -180 0 1 {name=l61 lab=detect}
C {lab_pin.sym} 1400 -120 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1380 -150 0 0 {name=l63 lab=VSS}
T {One unit, 8 x core resistance} 1460 -170 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1800 -450 0 0 {name=XAND VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 -470 0 0 {name=l64 lab=ok_raw}
C {lab_pin.sym} 1740 -430 0 0 {name=l65 lab=en}
C {lab_pin.sym} 1860 -450 0 1 {name=l66 lab=bias_ok}
C {sky130_stdcells/inv_2.sym} 1800 -250 0 0 {name=XINV VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 -250 0 0 {name=l67 lab=en}
C {lab_pin.sym} 1840 -250 0 1 {name=l68 lab=enb}
T {Output sinks, 5 uA each} 2240 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -350 0 0 {name=MO1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -380 0 1 {name=l69 lab=ib_hfpa}
C {lab_pin.sym} 2280 -350 0 0 {name=l70 lab=gate_n}
C {lab_pin.sym} 2320 -320 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2320 -350 0 1 {name=l72 lab=VSS}
T {MN1 copy} 2360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -350 0 0 {name=MO2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -380 0 1 {name=l73 lab=ib_hfpb}
C {lab_pin.sym} 2530 -350 0 0 {name=l74 lab=gate_n}
C {lab_pin.sym} 2570 -320 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2570 -350 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -350 0 0 {name=MO3 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -380 0 1 {name=l77 lab=ib_lfpa}
C {lab_pin.sym} 2780 -350 0 0 {name=l78 lab=gate_n}
C {lab_pin.sym} 2820 -320 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2820 -350 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3050 -350 0 0 {name=MO4 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -380 0 1 {name=l81 lab=ib_lfpb}
C {lab_pin.sym} 3030 -350 0 0 {name=l82 lab=gate_n}
C {lab_pin.sym} 3070 -320 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3070 -350 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -350 0 0 {name=MO5 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -380 0 1 {name=l85 lab=ib_rrla}
C {lab_pin.sym} 3280 -350 0 0 {name=l86 lab=gate_n}
C {lab_pin.sym} 3320 -320 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 3320 -350 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3550 -350 0 0 {name=MO6 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3570 -380 0 1 {name=l89 lab=ib_rrlb}
C {lab_pin.sym} 3530 -350 0 0 {name=l90 lab=gate_n}
C {lab_pin.sym} 3570 -320 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 3570 -350 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -350 0 0 {name=MO7 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -380 0 1 {name=l93 lab=ib_st2}
C {lab_pin.sym} 3780 -350 0 0 {name=l94 lab=gate_n}
C {lab_pin.sym} 3820 -320 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3820 -350 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4050 -350 0 0 {name=MO8 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4070 -380 0 1 {name=l97 lab=ib_clk}
C {lab_pin.sym} 4030 -350 0 0 {name=l98 lab=gate_n}
C {lab_pin.sym} 4070 -320 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 4070 -350 0 1 {name=l100 lab=VSS}
T {Power-down clamps} -60 20 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPC L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l102 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l103 lab=gate_p}
C {lab_pin.sym} 20 200 0 1 {name=l104 lab=VDD}
T {PMOS gates to VDD} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNC1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l105 lab=gate_n}
C {lab_pin.sym} 280 200 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 320 230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l108 lab=VSS}
T {Outputs off} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNC2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l109 lab=start}
C {lab_pin.sym} 580 200 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 620 230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNC3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l113 lab=ok_raw}
C {lab_pin.sym} 880 200 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 920 230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l116 lab=VSS}
T {wire} 1340 20 0 0 0.35 0.35 {}
C {devices/capa.sym} 1400 200 0 0 {name=CW1 value=50f lvs_ignore=open}
C {lab_pin.sym} 1400 170 0 1 {name=l117 lab=gate_n}
C {lab_pin.sym} 1400 230 0 1 {name=l118 lab=VSS}
C {devices/capa.sym} 1520 200 0 0 {name=CW2 value=10f lvs_ignore=open}
C {lab_pin.sym} 1520 170 0 1 {name=l119 lab=gate_p}
C {lab_pin.sym} 1520 230 0 1 {name=l120 lab=VSS}
C {devices/capa.sym} 1640 200 0 0 {name=CW3 value=5f lvs_ignore=open}
C {lab_pin.sym} 1640 170 0 1 {name=l121 lab=start}
C {lab_pin.sym} 1640 230 0 1 {name=l122 lab=VSS}
C {devices/capa.sym} 1760 200 0 0 {name=CW4 value=5f lvs_ignore=open}
C {lab_pin.sym} 1760 170 0 1 {name=l123 lab=ok_raw}
C {lab_pin.sym} 1760 230 0 1 {name=l124 lab=VSS}
C {devices/iopin.sym} -500 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -680 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -660 0 0 {name=p3 lab=en}
C {devices/opin.sym} -500 -640 0 0 {name=p4 lab=enb}
C {devices/opin.sym} -500 -620 0 0 {name=p5 lab=bias_ok}
C {devices/iopin.sym} -500 -600 0 0 {name=p6 lab=ib_hfpa}
C {devices/iopin.sym} -500 -580 0 0 {name=p7 lab=ib_hfpb}
C {devices/iopin.sym} -500 -560 0 0 {name=p8 lab=ib_lfpa}
C {devices/iopin.sym} -500 -540 0 0 {name=p9 lab=ib_lfpb}
C {devices/iopin.sym} -500 -520 0 0 {name=p10 lab=ib_rrla}
C {devices/iopin.sym} -500 -500 0 0 {name=p11 lab=ib_rrlb}
C {devices/iopin.sym} -500 -480 0 0 {name=p12 lab=ib_st2}
C {devices/iopin.sym} -500 -460 0 0 {name=p13 lab=ib_clk}
