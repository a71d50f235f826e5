v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -300 -520 0 0 {name=p10 lab=fbp}
C {devices/iopin.sym} -300 -500 0 0 {name=p11 lab=fbn}
T {feedback and sense side of outp and outn, joined to them one level up} -300 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=enb}
T {Bias from the 5 uA reference} -400 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MB0 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=VDD}
T {reference diode, 5 uA} -230 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -150 0 0 {name=MB1 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -320 -150 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -280 -120 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} -280 -150 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MN0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -320 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} -280 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=l12 lab=VSS}
T {CMFB tail reference, 5 uA} -230 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 150 0 0 {name=MB2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -320 150 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} -280 180 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} -280 150 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MN1 L=8 W=32 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} -320 300 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -280 330 0 1 {name=l19 lab=rep}
C {lab_pin.sym} -280 300 0 1 {name=l20 lab=VSS}
T {cascode replica, same as MC} -230 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 450 0 0 {name=RR1 L=172.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -300 420 0 1 {name=l21 lab=rep}
C {lab_pin.sym} -300 480 0 1 {name=l22 lab=rep1}
C {lab_pin.sym} -320 450 0 0 {name=l23 lab=VSS}
T {sink replica, 4 sink units, sets 20 uA in RS} -270 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 550 0 0 {name=RR2 L=172.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -300 520 0 1 {name=l24 lab=rep1}
C {lab_pin.sym} -300 580 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -320 550 0 0 {name=l26 lab=VSS}
T {Power-down, standard VT} -400 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 800 0 0 {name=MX1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 770 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -320 800 0 0 {name=l28 lab=en}
C {lab_pin.sym} -280 830 0 1 {name=l29 lab=ibias}
C {lab_pin.sym} -280 800 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 800 0 0 {name=MX2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 770 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -120 800 0 0 {name=l32 lab=en}
C {lab_pin.sym} -80 830 0 1 {name=l33 lab=cmc}
C {lab_pin.sym} -80 800 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MX3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l35 lab=nbias}
C {lab_pin.sym} 80 800 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 120 830 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 120 800 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MX4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l39 lab=vbn}
C {lab_pin.sym} 280 800 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 320 830 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MX5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 480 800 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 520 830 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l46 lab=VSS}
T {outputs to VSS} 570 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MX6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 680 800 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 720 830 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l50 lab=VSS}
T {Input pair and folded cascode} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MT L=1 W=16 nf=2 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 320 -270 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 320 -300 0 1 {name=l54 lab=VDD}
T {tail, 30 uA} 370 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=M1 L=3 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 180 -150 0 0 {name=l56 lab=s1}
C {lab_pin.sym} 220 -120 0 1 {name=l57 lab=f1}
C {lab_pin.sym} 220 -150 0 1 {name=l58 lab=tail}
T {input pair, 15 uA per side, 720 um2 for offset and 1/f} 270 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -150 0 0 {name=M2 L=3 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 480 -150 0 0 {name=l60 lab=s2}
C {lab_pin.sym} 520 -120 0 1 {name=l61 lab=f2}
C {lab_pin.sym} 520 -150 0 1 {name=l62 lab=tail}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 50 0 0 {name=RS1[1:0] L=172.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 220 20 0 1 {name=l63 lab=f1}
C {lab_pin.sym} 220 80 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 200 50 0 0 {name=l65 lab=VSS}
T {folding sink, 2 units in parallel, 20 uA, thermal noise only} 250 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 50 0 0 {name=RS2[1:0] L=172.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 20 0 1 {name=l66 lab=f2}
C {lab_pin.sym} 520 80 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 500 50 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MC1 L=8 W=32 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l69 lab=x1}
C {lab_pin.sym} 180 -40 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 220 -10 0 1 {name=l71 lab=f1}
C {lab_pin.sym} 220 -40 0 1 {name=l72 lab=VSS}
T {cascode, 5 uA, long for 1/f} 270 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 0 {name=MC2 L=8 W=32 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l73 lab=x2}
C {lab_pin.sym} 480 -40 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 520 -10 0 1 {name=l75 lab=f2}
C {lab_pin.sym} 520 -40 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 -660 0 0 {name=RU1 L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -690 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 220 -630 0 1 {name=l78 lab=ua1}
C {lab_pin.sym} 200 -660 0 0 {name=l79 lab=VSS}
T {degenerates the top source for 1/f} 250 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 -560 0 0 {name=RU2 L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -590 0 1 {name=l80 lab=ua1}
C {lab_pin.sym} 220 -530 0 1 {name=l81 lab=u1}
C {lab_pin.sym} 200 -560 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 -660 0 0 {name=RU3 L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -690 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 520 -630 0 1 {name=l84 lab=ub1}
C {lab_pin.sym} 500 -660 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 -560 0 0 {name=RU4 L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -590 0 1 {name=l86 lab=ub1}
C {lab_pin.sym} 520 -530 0 1 {name=l87 lab=u2}
C {lab_pin.sym} 500 -560 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -470 0 0 {name=MU1 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -500 0 1 {name=l89 lab=u1}
C {lab_pin.sym} 180 -470 0 0 {name=l90 lab=cmc}
C {lab_pin.sym} 220 -440 0 1 {name=l91 lab=x1}
C {lab_pin.sym} 220 -470 0 1 {name=l92 lab=VDD}
T {top source, 5 uA, CMFB gate} 270 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -470 0 0 {name=MU2 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -500 0 1 {name=l93 lab=u2}
C {lab_pin.sym} 480 -470 0 0 {name=l94 lab=cmc}
C {lab_pin.sym} 520 -440 0 1 {name=l95 lab=x2}
C {lab_pin.sym} 520 -470 0 1 {name=l96 lab=VDD}
T {Class-A output and Miller compensation} 800 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=ML1 L=2 W=32 nf=4 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 920 -270 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 920 -300 0 1 {name=l100 lab=VDD}
T {output load, 25 uA} 970 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=ML2 L=2 W=32 nf=4 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 1220 -270 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 1220 -300 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MO1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 880 -100 0 0 {name=l106 lab=x1}
C {lab_pin.sym} 920 -70 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l108 lab=VSS}
T {output driver} 970 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MO2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 1180 -100 0 0 {name=l110 lab=x2}
C {lab_pin.sym} 1220 -70 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 820 100 0 0 {name=RZ1 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 820 70 0 1 {name=l113 lab=x1}
C {lab_pin.sym} 820 130 0 1 {name=l114 lab=z1}
C {lab_pin.sym} 800 100 0 0 {name=l115 lab=VSS}
T {nulling resistor} 850 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 100 0 0 {name=RZ2 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 70 0 1 {name=l116 lab=x2}
C {lab_pin.sym} 1120 130 0 1 {name=l117 lab=z2}
C {lab_pin.sym} 1100 100 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 220 0 0 {name=CC1 W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l119 lab=z1}
C {lab_pin.sym} 820 250 0 1 {name=l120 lab=outp}
T {Miller capacitor} 850 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 220 0 0 {name=CC2 W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l121 lab=z2}
C {lab_pin.sym} 1120 250 0 1 {name=l122 lab=outn}
T {Gain resistors, one unit device} 1500 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -300 0 0 {name=R3A L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l123 lab=inp}
C {lab_pin.sym} 1600 -270 0 1 {name=l124 lab=s1}
C {lab_pin.sym} 1580 -300 0 0 {name=l125 lab=VSS}
T {R3} 1630 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -150 0 0 {name=R4A L=129.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -180 0 1 {name=l126 lab=s1}
C {lab_pin.sym} 1600 -120 0 1 {name=l127 lab=fa1}
C {lab_pin.sym} 1580 -150 0 0 {name=l128 lab=VSS}
T {R4, three units a little longer than R3} 1630 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -50 0 0 {name=R4B L=129.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -80 0 1 {name=l129 lab=fa1}
C {lab_pin.sym} 1600 -20 0 1 {name=l130 lab=fa2}
C {lab_pin.sym} 1580 -50 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 50 0 0 {name=R4C L=129.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 20 0 1 {name=l132 lab=fa2}
C {lab_pin.sym} 1600 80 0 1 {name=l133 lab=fbn}
C {lab_pin.sym} 1580 50 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -300 0 0 {name=R3B L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -330 0 1 {name=l135 lab=inn}
C {lab_pin.sym} 1900 -270 0 1 {name=l136 lab=s2}
C {lab_pin.sym} 1880 -300 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -150 0 0 {name=R4D L=129.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -180 0 1 {name=l138 lab=s2}
C {lab_pin.sym} 1900 -120 0 1 {name=l139 lab=fb1}
C {lab_pin.sym} 1880 -150 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -50 0 0 {name=R4E L=129.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -80 0 1 {name=l141 lab=fb1}
C {lab_pin.sym} 1900 -20 0 1 {name=l142 lab=fb2}
C {lab_pin.sym} 1880 -50 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 50 0 0 {name=R4F L=129.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 20 0 1 {name=l144 lab=fb2}
C {lab_pin.sym} 1900 80 0 1 {name=l145 lab=fbp}
C {lab_pin.sym} 1880 50 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=CF1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l147 lab=s1}
C {lab_pin.sym} 1700 230 0 1 {name=l148 lab=fbn}
T {phase lead against the pair gate load} 1730 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CF2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l149 lab=s2}
C {lab_pin.sym} 2000 230 0 1 {name=l150 lab=fbp}
T {Common-mode feedback} 2200 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -300 0 0 {name=RM1 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -330 0 1 {name=l151 lab=fbp}
C {lab_pin.sym} 2300 -270 0 1 {name=l152 lab=vcms}
C {lab_pin.sym} 2280 -300 0 0 {name=l153 lab=VSS}
T {output CM sense} 2330 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -150 0 0 {name=RM2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -180 0 1 {name=l154 lab=fbn}
C {lab_pin.sym} 2300 -120 0 1 {name=l155 lab=vcms}
C {lab_pin.sym} 2280 -150 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 -300 0 0 {name=CM1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2450 -330 0 1 {name=l157 lab=vcms}
C {lab_pin.sym} 2450 -270 0 1 {name=l158 lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 -150 0 0 {name=CM2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2450 -180 0 1 {name=l159 lab=vcms}
C {lab_pin.sym} 2450 -120 0 1 {name=l160 lab=fbn}
C {sky130_fd_pr/res_high_po_1p41.sym} 2620 -560 0 0 {name=RD1 L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 -590 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 2620 -530 0 1 {name=l162 lab=ud1}
C {lab_pin.sym} 2600 -560 0 0 {name=l163 lab=VSS}
T {mirror degeneration, 2 units} 2650 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2620 -460 0 0 {name=RD2 L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 -490 0 1 {name=l164 lab=ud1}
C {lab_pin.sym} 2620 -430 0 1 {name=l165 lab=ud}
C {lab_pin.sym} 2600 -460 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2920 -560 0 0 {name=RD3 L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -590 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2920 -530 0 1 {name=l168 lab=ue1}
C {lab_pin.sym} 2900 -560 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2920 -460 0 0 {name=RD4 L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -490 0 1 {name=l170 lab=ue1}
C {lab_pin.sym} 2920 -430 0 1 {name=l171 lab=ue}
C {lab_pin.sym} 2900 -460 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=MD1 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l173 lab=ud}
C {lab_pin.sym} 2580 -300 0 0 {name=l174 lab=cmc}
C {lab_pin.sym} 2620 -270 0 1 {name=l175 lab=cmc}
C {lab_pin.sym} 2620 -300 0 1 {name=l176 lab=VDD}
T {same as MU} 2670 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 0 {name=MD2 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -330 0 1 {name=l177 lab=ue}
C {lab_pin.sym} 2880 -300 0 0 {name=l178 lab=cmd}
C {lab_pin.sym} 2920 -270 0 1 {name=l179 lab=cmd}
C {lab_pin.sym} 2920 -300 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -100 0 0 {name=MA L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l181 lab=cmc}
C {lab_pin.sym} 2580 -100 0 0 {name=l182 lab=vcms}
C {lab_pin.sym} 2620 -70 0 1 {name=l183 lab=cmt}
C {lab_pin.sym} 2620 -100 0 1 {name=l184 lab=VSS}
T {CMFB pair, 5 uA per side} 2670 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -100 0 0 {name=MB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l185 lab=cmd}
C {lab_pin.sym} 2880 -100 0 0 {name=l186 lab=vocm}
C {lab_pin.sym} 2920 -70 0 1 {name=l187 lab=cmt}
C {lab_pin.sym} 2920 -100 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2750 50 0 0 {name=MNT L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 20 0 1 {name=l189 lab=cmt}
C {lab_pin.sym} 2730 50 0 0 {name=l190 lab=nbias}
C {lab_pin.sym} 2770 80 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2770 50 0 1 {name=l192 lab=VSS}
T {CMFB tail, 10 uA} 2820 30 0 0 0.25 0.25 {}
T {VOCM divider, cut in power-down} 3200 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=MV1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 3280 -300 0 0 {name=l194 lab=enb}
C {lab_pin.sym} 3320 -270 0 1 {name=l195 lab=dv1}
C {lab_pin.sym} 3320 -300 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 3320 -170 0 0 {name=RV1 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3320 -200 0 1 {name=l197 lab=dv1}
C {lab_pin.sym} 3320 -140 0 1 {name=l198 lab=vocm}
C {lab_pin.sym} 3300 -170 0 0 {name=l199 lab=VSS}
T {3 uA from VDD} 3350 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3320 -50 0 0 {name=RV2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3320 -80 0 1 {name=l200 lab=vocm}
C {lab_pin.sym} 3320 -20 0 1 {name=l201 lab=dv2}
C {lab_pin.sym} 3300 -50 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 80 0 0 {name=MV2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 50 0 1 {name=l203 lab=dv2}
C {lab_pin.sym} 3280 80 0 0 {name=l204 lab=en}
C {lab_pin.sym} 3320 110 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 3320 80 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -50 0 0 {name=CV W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3500 -80 0 1 {name=l207 lab=vocm}
C {lab_pin.sym} 3500 -20 0 1 {name=l208 lab=VSS}
T {divider noise filter} 3530 -70 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 1000 0 0 {name=CW1 value=5f lvs_ignore=open}
C {lab_pin.sym} 200 970 0 1 {name=l209 lab=s1}
C {lab_pin.sym} 200 1030 0 1 {name=l210 lab=VSS}
T {wire} 220 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1000 0 0 {name=CW2 value=5f lvs_ignore=open}
C {lab_pin.sym} 320 970 0 1 {name=l211 lab=s2}
C {lab_pin.sym} 320 1030 0 1 {name=l212 lab=VSS}
T {wire} 340 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 1000 0 0 {name=CW3 value=5f lvs_ignore=open}
C {lab_pin.sym} 440 970 0 1 {name=l213 lab=f1}
C {lab_pin.sym} 440 1030 0 1 {name=l214 lab=VSS}
T {wire} 460 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 1000 0 0 {name=CW4 value=5f lvs_ignore=open}
C {lab_pin.sym} 560 970 0 1 {name=l215 lab=f2}
C {lab_pin.sym} 560 1030 0 1 {name=l216 lab=VSS}
T {wire} 580 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 1000 0 0 {name=CW5 value=5f lvs_ignore=open}
C {lab_pin.sym} 680 970 0 1 {name=l217 lab=x1}
C {lab_pin.sym} 680 1030 0 1 {name=l218 lab=VSS}
T {wire} 700 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1000 0 0 {name=CW6 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 970 0 1 {name=l219 lab=x2}
C {lab_pin.sym} 800 1030 0 1 {name=l220 lab=VSS}
T {wire} 820 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 1000 0 0 {name=CW7 value=20f lvs_ignore=open}
C {lab_pin.sym} 920 970 0 1 {name=l221 lab=outp}
C {lab_pin.sym} 920 1030 0 1 {name=l222 lab=VSS}
T {wire} 940 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1000 0 0 {name=CW8 value=20f lvs_ignore=open}
C {lab_pin.sym} 1040 970 0 1 {name=l223 lab=outn}
C {lab_pin.sym} 1040 1030 0 1 {name=l224 lab=VSS}
T {wire} 1060 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 1000 0 0 {name=CW9 value=5f lvs_ignore=open}
C {lab_pin.sym} 1160 970 0 1 {name=l225 lab=cmc}
C {lab_pin.sym} 1160 1030 0 1 {name=l226 lab=VSS}
T {wire} 1180 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1000 0 0 {name=CW10 value=5f lvs_ignore=open}
C {lab_pin.sym} 1280 970 0 1 {name=l227 lab=vcms}
C {lab_pin.sym} 1280 1030 0 1 {name=l228 lab=VSS}
T {wire} 1300 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1000 0 0 {name=CW11 value=5f lvs_ignore=open}
C {lab_pin.sym} 1400 970 0 1 {name=l229 lab=vocm}
C {lab_pin.sym} 1400 1030 0 1 {name=l230 lab=VSS}
T {wire} 1420 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 1000 0 0 {name=CW12 value=5f lvs_ignore=open}
C {lab_pin.sym} 1520 970 0 1 {name=l231 lab=tail}
C {lab_pin.sym} 1520 1030 0 1 {name=l232 lab=VSS}
T {wire} 1540 990 0 0 0.2 0.2 {}
