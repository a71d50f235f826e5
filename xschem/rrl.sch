v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=intp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=intn}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=o4p}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=o4n}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=enb}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=ph1}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=ph1b}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=ph2}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=ph2b}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=rrl_rst}
T {reference diode, 5 uA} 40 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDD}
T {power-down pull-up} 40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MTV L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l9 lab=vcg}
C {lab_pin.sym} 140 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 180 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 180 0 0 1 {name=l12 lab=VDD}
T {gate bias stack, 1 uA} 200 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 280 0 0 {name=MV1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 250 0 1 {name=l13 lab=vcg}
C {lab_pin.sym} 140 280 0 0 {name=l14 lab=vcg}
C {lab_pin.sym} 180 310 0 1 {name=l15 lab=vm}
C {lab_pin.sym} 180 280 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 420 0 0 {name=MV2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 390 0 1 {name=l17 lab=vm}
C {lab_pin.sym} 140 420 0 0 {name=l18 lab=vm}
C {lab_pin.sym} 180 450 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 180 420 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 420 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l21 lab=vm}
C {lab_pin.sym} 300 420 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 340 450 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 420 0 1 {name=l24 lab=VSS}
T {power-down clamp} 360 360 0 0 0.25 0.25 {}
T {Cc, 4 pF each side} 520 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 140 0 0 {name=CCA W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 110 0 1 {name=l25 lab=intp}
C {lab_pin.sym} 480 170 0 1 {name=l26 lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 140 0 0 {name=CCB W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 110 0 1 {name=l27 lab=intn}
C {lab_pin.sym} 640 170 0 1 {name=l28 lab=an}
T {current sources, 1 uA, set by the CMFB, degenerated for matching} 840 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MQA L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l29 lab=bp}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=pld}
C {lab_pin.sym} 820 -30 0 1 {name=l31 lab=qa}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MQB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l33 lab=bn}
C {lab_pin.sym} 940 0 0 0 {name=l34 lab=pld}
C {lab_pin.sym} 980 -30 0 1 {name=l35 lab=qb}
C {lab_pin.sym} 980 0 0 1 {name=l36 lab=VDD}
T {common-gate input devices} 840 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 280 0 0 {name=MGA L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l37 lab=bp}
C {lab_pin.sym} 780 280 0 0 {name=l38 lab=vcg}
C {lab_pin.sym} 820 310 0 1 {name=l39 lab=ap}
C {lab_pin.sym} 820 280 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=MGB L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 940 280 0 0 {name=l42 lab=vcg}
C {lab_pin.sym} 980 310 0 1 {name=l43 lab=an}
C {lab_pin.sym} 980 280 0 1 {name=l44 lab=VSS}
T {input sinks, 1 uA, degenerated for matching} 840 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=MKA L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l45 lab=ap}
C {lab_pin.sym} 780 420 0 0 {name=l46 lab=vk}
C {lab_pin.sym} 820 450 0 1 {name=l47 lab=ka}
C {lab_pin.sym} 820 420 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 420 0 0 {name=MKB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 390 0 1 {name=l49 lab=an}
C {lab_pin.sym} 940 420 0 0 {name=l50 lab=vk}
C {lab_pin.sym} 980 450 0 1 {name=l51 lab=kb}
C {lab_pin.sym} 980 420 0 1 {name=l52 lab=VSS}
C {devices/capa.sym} 480 420 0 0 {name=CW1 value=10f lvs_ignore=open}
C {lab_pin.sym} 480 390 0 1 {name=l53 lab=ap}
C {lab_pin.sym} 480 450 0 1 {name=l54 lab=VSS}
C {devices/capa.sym} 640 420 0 0 {name=CW2 value=10f lvs_ignore=open}
C {lab_pin.sym} 640 390 0 1 {name=l55 lab=an}
C {lab_pin.sym} 640 450 0 1 {name=l56 lab=VSS}
C {devices/capa.sym} 1120 140 0 0 {name=CW3 value=10f lvs_ignore=open}
C {lab_pin.sym} 1120 110 0 1 {name=l57 lab=bp}
C {lab_pin.sym} 1120 170 0 1 {name=l58 lab=VSS}
C {devices/capa.sym} 1280 140 0 0 {name=CW4 value=10f lvs_ignore=open}
C {lab_pin.sym} 1280 110 0 1 {name=l59 lab=bn}
C {lab_pin.sym} 1280 170 0 1 {name=l60 lab=VSS}
T {wire} 520 360 0 0 0.25 0.25 {}
T {CH3 demodulator into the C5 virtual grounds} 1480 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 140 0 0 {name=MC3N0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 110 0 1 {name=l61 lab=bp}
C {lab_pin.sym} 1420 140 0 0 {name=l62 lab=ph1}
C {lab_pin.sym} 1460 170 0 1 {name=l63 lab=vp}
C {lab_pin.sym} 1460 140 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 140 0 0 {name=MC3P0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l65 lab=bp}
C {lab_pin.sym} 1580 140 0 0 {name=l66 lab=ph1b}
C {lab_pin.sym} 1620 110 0 1 {name=l67 lab=vp}
C {lab_pin.sym} 1620 140 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 280 0 0 {name=MC3N1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 0 1 {name=l69 lab=bn}
C {lab_pin.sym} 1420 280 0 0 {name=l70 lab=ph1}
C {lab_pin.sym} 1460 310 0 1 {name=l71 lab=vn}
C {lab_pin.sym} 1460 280 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=MC3P1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 310 0 1 {name=l73 lab=bn}
C {lab_pin.sym} 1580 280 0 0 {name=l74 lab=ph1b}
C {lab_pin.sym} 1620 250 0 1 {name=l75 lab=vn}
C {lab_pin.sym} 1620 280 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 420 0 0 {name=MC3N2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 390 0 1 {name=l77 lab=bp}
C {lab_pin.sym} 1420 420 0 0 {name=l78 lab=ph2}
C {lab_pin.sym} 1460 450 0 1 {name=l79 lab=vn}
C {lab_pin.sym} 1460 420 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 420 0 0 {name=MC3P2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l81 lab=bp}
C {lab_pin.sym} 1580 420 0 0 {name=l82 lab=ph2b}
C {lab_pin.sym} 1620 390 0 1 {name=l83 lab=vn}
C {lab_pin.sym} 1620 420 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 560 0 0 {name=MC3N3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 530 0 1 {name=l85 lab=bn}
C {lab_pin.sym} 1420 560 0 0 {name=l86 lab=ph2}
C {lab_pin.sym} 1460 590 0 1 {name=l87 lab=vp}
C {lab_pin.sym} 1460 560 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 560 0 0 {name=MC3P3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 590 0 1 {name=l89 lab=bn}
C {lab_pin.sym} 1580 560 0 0 {name=l90 lab=ph2b}
C {lab_pin.sym} 1620 530 0 1 {name=l91 lab=vp}
C {lab_pin.sym} 1620 560 0 1 {name=l92 lab=VDD}
T {buffer output CMFB, reference vcg} 1800 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 560 0 0 {name=MPD L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 590 0 1 {name=l93 lab=pld}
C {lab_pin.sym} 1900 560 0 0 {name=l94 lab=pld}
C {lab_pin.sym} 1940 530 0 1 {name=l95 lab=qd}
C {lab_pin.sym} 1940 560 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 560 0 0 {name=MPD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 590 0 1 {name=l97 lab=pld}
C {lab_pin.sym} 2060 560 0 0 {name=l98 lab=en}
C {lab_pin.sym} 2100 530 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2100 560 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 840 0 0 {name=MSA L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 810 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1740 840 0 0 {name=l102 lab=vp}
C {lab_pin.sym} 1780 870 0 1 {name=l103 lab=tc}
C {lab_pin.sym} 1780 840 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 840 0 0 {name=MSB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 810 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1900 840 0 0 {name=l106 lab=vn}
C {lab_pin.sym} 1940 870 0 1 {name=l107 lab=tc}
C {lab_pin.sym} 1940 840 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 840 0 0 {name=MSR L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 810 0 1 {name=l109 lab=pld}
C {lab_pin.sym} 2060 840 0 0 {name=l110 lab=vcg}
C {lab_pin.sym} 2100 870 0 1 {name=l111 lab=tc}
C {lab_pin.sym} 2100 840 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 980 0 0 {name=MTC L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 950 0 1 {name=l113 lab=tc}
C {lab_pin.sym} 1900 980 0 0 {name=l114 lab=vm}
C {lab_pin.sym} 1940 1010 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1940 980 0 1 {name=l116 lab=VSS}
T {tail, 2 uA} 1960 920 0 0 0.25 0.25 {}
T {Gm7 loads, 1 uA} 2280 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=ML7A L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l117 lab=c7n}
C {lab_pin.sym} 2220 0 0 0 {name=l118 lab=pl7}
C {lab_pin.sym} 2260 -30 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2260 0 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=ML7B L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l121 lab=c7p}
C {lab_pin.sym} 2380 0 0 0 {name=l122 lab=pl7}
C {lab_pin.sym} 2420 -30 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l124 lab=VDD}
T {Gm7 pair} 2280 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 280 0 0 {name=M7A L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 250 0 1 {name=l125 lab=c7n}
C {lab_pin.sym} 2220 280 0 0 {name=l126 lab=vp}
C {lab_pin.sym} 2260 310 0 1 {name=l127 lab=t7}
C {lab_pin.sym} 2260 280 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 280 0 0 {name=M7B L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l129 lab=c7p}
C {lab_pin.sym} 2380 280 0 0 {name=l130 lab=vn}
C {lab_pin.sym} 2420 310 0 1 {name=l131 lab=t7}
C {lab_pin.sym} 2420 280 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 420 0 0 {name=MT7 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 390 0 1 {name=l133 lab=t7}
C {lab_pin.sym} 2220 420 0 0 {name=l134 lab=vm}
C {lab_pin.sym} 2260 450 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2260 420 0 1 {name=l136 lab=VSS}
T {tail, 2 uA} 2280 360 0 0 0.25 0.25 {}
T {C5, 1.5 pF each side} 2600 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 140 0 0 {name=C5A W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2560 110 0 1 {name=l137 lab=c7n}
C {lab_pin.sym} 2560 170 0 1 {name=l138 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 140 0 0 {name=C5B W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2720 110 0 1 {name=l139 lab=c7p}
C {lab_pin.sym} 2720 170 0 1 {name=l140 lab=vn}
C {devices/capa.sym} 2560 280 0 0 {name=CW5 value=10f lvs_ignore=open}
C {lab_pin.sym} 2560 250 0 1 {name=l141 lab=vp}
C {lab_pin.sym} 2560 310 0 1 {name=l142 lab=VSS}
C {devices/capa.sym} 2720 280 0 0 {name=CW6 value=10f lvs_ignore=open}
C {lab_pin.sym} 2720 250 0 1 {name=l143 lab=vn}
C {lab_pin.sym} 2720 310 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 2880 280 0 0 {name=CW7 value=10f lvs_ignore=open}
C {lab_pin.sym} 2880 250 0 1 {name=l145 lab=c7p}
C {lab_pin.sym} 2880 310 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 3040 280 0 0 {name=CW8 value=10f lvs_ignore=open}
C {lab_pin.sym} 3040 250 0 1 {name=l147 lab=c7n}
C {lab_pin.sym} 3040 310 0 1 {name=l148 lab=VSS}
T {wire} 2600 220 0 0 0.25 0.25 {}
T {C5 reset} 2600 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 560 0 0 {name=MRN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 530 0 1 {name=l149 lab=c7p}
C {lab_pin.sym} 2540 560 0 0 {name=l150 lab=rrl_rst}
C {lab_pin.sym} 2580 590 0 1 {name=l151 lab=c7n}
C {lab_pin.sym} 2580 560 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 560 0 0 {name=MRP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 590 0 1 {name=l153 lab=c7p}
C {lab_pin.sym} 2700 560 0 0 {name=l154 lab=rstb}
C {lab_pin.sym} 2740 530 0 1 {name=l155 lab=c7n}
C {lab_pin.sym} 2740 560 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2560 700 0 0 {name=MRN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 670 0 1 {name=l157 lab=vp}
C {lab_pin.sym} 2540 700 0 0 {name=l158 lab=rrl_rst}
C {lab_pin.sym} 2580 730 0 1 {name=l159 lab=vn}
C {lab_pin.sym} 2580 700 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 700 0 0 {name=MRP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 730 0 1 {name=l161 lab=vp}
C {lab_pin.sym} 2700 700 0 0 {name=l162 lab=rstb}
C {lab_pin.sym} 2740 670 0 1 {name=l163 lab=vn}
C {lab_pin.sym} 2740 700 0 1 {name=l164 lab=VDD}
C {sky130_stdcells/inv_1.sym} 2880 700 0 0 {name=xinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2840 700 0 0 {name=l165 lab=rrl_rst}
C {lab_pin.sym} 2920 700 0 1 {name=l166 lab=rstb}
T {Gm7 output CMFB, reference vcg} 3240 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 560 0 0 {name=MPL7 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 590 0 1 {name=l167 lab=pl7}
C {lab_pin.sym} 3340 560 0 0 {name=l168 lab=pl7}
C {lab_pin.sym} 3380 530 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 3380 560 0 1 {name=l170 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3520 560 0 0 {name=MPD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 590 0 1 {name=l171 lab=pl7}
C {lab_pin.sym} 3500 560 0 0 {name=l172 lab=en}
C {lab_pin.sym} 3540 530 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 3540 560 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 840 0 0 {name=MOA L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 810 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 3180 840 0 0 {name=l176 lab=c7p}
C {lab_pin.sym} 3220 870 0 1 {name=l177 lab=to}
C {lab_pin.sym} 3220 840 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 840 0 0 {name=MOB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 810 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 3340 840 0 0 {name=l180 lab=c7n}
C {lab_pin.sym} 3380 870 0 1 {name=l181 lab=to}
C {lab_pin.sym} 3380 840 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3520 840 0 0 {name=MOR L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 810 0 1 {name=l183 lab=pl7}
C {lab_pin.sym} 3500 840 0 0 {name=l184 lab=vcg}
C {lab_pin.sym} 3540 870 0 1 {name=l185 lab=to}
C {lab_pin.sym} 3540 840 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 980 0 0 {name=MTO L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 950 0 1 {name=l187 lab=to}
C {lab_pin.sym} 3340 980 0 0 {name=l188 lab=vm}
C {lab_pin.sym} 3380 1010 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 3380 980 0 1 {name=l190 lab=VSS}
T {tail, 2 uA} 3400 920 0 0 0.25 0.25 {}
T {Gm8, 280 kOhm per side and large area to keep 1/f out of o4} 3880 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 140 0 0 {name=M8A L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 110 0 1 {name=l191 lab=o4p}
C {lab_pin.sym} 3820 140 0 0 {name=l192 lab=hp}
C {lab_pin.sym} 3860 170 0 1 {name=l193 lab=s8a}
C {lab_pin.sym} 3860 140 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 140 0 0 {name=M8B L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 110 0 1 {name=l195 lab=o4n}
C {lab_pin.sym} 3980 140 0 0 {name=l196 lab=hn}
C {lab_pin.sym} 4020 170 0 1 {name=l197 lab=s8b}
C {lab_pin.sym} 4020 140 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 280 0 0 {name=R8A L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3840 250 0 1 {name=l199 lab=s8a}
C {lab_pin.sym} 3840 310 0 1 {name=l200 lab=t8}
C {lab_pin.sym} 3820 280 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 280 0 0 {name=R8B L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 250 0 1 {name=l202 lab=s8b}
C {lab_pin.sym} 4000 310 0 1 {name=l203 lab=t8}
C {lab_pin.sym} 3980 280 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3840 420 0 0 {name=MT8 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 390 0 1 {name=l205 lab=t8}
C {lab_pin.sym} 3820 420 0 0 {name=l206 lab=vm}
C {lab_pin.sym} 3860 450 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 3860 420 0 1 {name=l208 lab=VSS}
T {tail, 1.5 uA} 3880 360 0 0 0.25 0.25 {}
T {load degeneration, 0.1 V} 840 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1180 0 0 {name=RQA L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1150 0 1 {name=q1 lab=VDD}
C {lab_pin.sym} 800 1210 0 1 {name=q2 lab=qa}
C {lab_pin.sym} 780 1180 0 0 {name=q3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1180 0 0 {name=RQB L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 1150 0 1 {name=q4 lab=VDD}
C {lab_pin.sym} 960 1210 0 1 {name=q5 lab=qb}
C {lab_pin.sym} 940 1180 0 0 {name=q6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 1180 0 0 {name=RQD L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1150 0 1 {name=q7 lab=VDD}
C {lab_pin.sym} 1120 1210 0 1 {name=q8 lab=qd}
C {lab_pin.sym} 1100 1180 0 0 {name=q9 lab=VSS}
T {sink degeneration, 0.2 V} 840 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1380 0 0 {name=RKA L=215 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1350 0 1 {name=q10 lab=ka}
C {lab_pin.sym} 800 1410 0 1 {name=q11 lab=VSS}
C {lab_pin.sym} 780 1380 0 0 {name=q12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1380 0 0 {name=RKB L=215 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 1350 0 1 {name=q13 lab=kb}
C {lab_pin.sym} 960 1410 0 1 {name=q14 lab=VSS}
C {lab_pin.sym} 940 1380 0 0 {name=q15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 1380 0 0 {name=RKD L=215 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1350 0 1 {name=q16 lab=kd}
C {lab_pin.sym} 1120 1410 0 1 {name=q17 lab=VSS}
C {lab_pin.sym} 1100 1380 0 0 {name=q18 lab=VSS}
T {sink reference, 1 uA} 840 1500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MTK L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=q19 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=q20 lab=ibias}
C {lab_pin.sym} 820 1630 0 1 {name=q21 lab=vk}
C {lab_pin.sym} 820 1600 0 1 {name=q22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=MKD L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=q23 lab=vk}
C {lab_pin.sym} 940 1600 0 0 {name=q24 lab=vk}
C {lab_pin.sym} 980 1630 0 1 {name=q25 lab=kd}
C {lab_pin.sym} 980 1600 0 1 {name=q26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1600 0 0 {name=MPD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=q27 lab=vk}
C {lab_pin.sym} 1100 1600 0 0 {name=q28 lab=enb}
C {lab_pin.sym} 1140 1630 0 1 {name=q29 lab=VSS}
C {lab_pin.sym} 1140 1600 0 1 {name=q30 lab=VSS}
T {sample and hold, track in ph1, pass to the hold capacitors in ph2} 4200 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MSTAN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=q31 lab=c7p}
C {lab_pin.sym} 4180 0 0 0 {name=q32 lab=ph1}
C {lab_pin.sym} 4220 30 0 1 {name=q33 lab=sp}
C {lab_pin.sym} 4220 0 0 1 {name=q34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4360 0 0 0 {name=MSTAP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -30 0 1 {name=q35 lab=c7p}
C {lab_pin.sym} 4340 0 0 0 {name=q36 lab=ph1b}
C {lab_pin.sym} 4380 30 0 1 {name=q37 lab=sp}
C {lab_pin.sym} 4380 0 0 1 {name=q38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 140 0 0 {name=MSTBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 110 0 1 {name=q39 lab=c7n}
C {lab_pin.sym} 4180 140 0 0 {name=q40 lab=ph1}
C {lab_pin.sym} 4220 170 0 1 {name=q41 lab=sn}
C {lab_pin.sym} 4220 140 0 1 {name=q42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4360 140 0 0 {name=MSTBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 110 0 1 {name=q43 lab=c7n}
C {lab_pin.sym} 4340 140 0 0 {name=q44 lab=ph1b}
C {lab_pin.sym} 4380 170 0 1 {name=q45 lab=sn}
C {lab_pin.sym} 4380 140 0 1 {name=q46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 280 0 0 {name=MSHAN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 250 0 1 {name=q47 lab=sp}
C {lab_pin.sym} 4180 280 0 0 {name=q48 lab=ph2}
C {lab_pin.sym} 4220 310 0 1 {name=q49 lab=hp}
C {lab_pin.sym} 4220 280 0 1 {name=q50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4360 280 0 0 {name=MSHAP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 250 0 1 {name=q51 lab=sp}
C {lab_pin.sym} 4340 280 0 0 {name=q52 lab=ph2b}
C {lab_pin.sym} 4380 310 0 1 {name=q53 lab=hp}
C {lab_pin.sym} 4380 280 0 1 {name=q54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 420 0 0 {name=MSHBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 390 0 1 {name=q55 lab=sn}
C {lab_pin.sym} 4180 420 0 0 {name=q56 lab=ph2}
C {lab_pin.sym} 4220 450 0 1 {name=q57 lab=hn}
C {lab_pin.sym} 4220 420 0 1 {name=q58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4360 420 0 0 {name=MSHBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 390 0 1 {name=q59 lab=sn}
C {lab_pin.sym} 4340 420 0 0 {name=q60 lab=ph2b}
C {lab_pin.sym} 4380 450 0 1 {name=q61 lab=hn}
C {lab_pin.sym} 4380 420 0 1 {name=q62 lab=VDD}
T {sample 2 pF and hold 1 pF capacitors. With 0.3 pF hold capacitors the loop settled faster at ss_cold, and the worst ripple sample read the same 32.3 uVpp} 4600 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 0 0 0 {name=CSA W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 1 {name=q63 lab=sp}
C {lab_pin.sym} 4600 30 0 1 {name=q64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 0 0 0 {name=CSB W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4760 -30 0 1 {name=q65 lab=sn}
C {lab_pin.sym} 4760 30 0 1 {name=q66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 140 0 0 {name=CHA W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4600 110 0 1 {name=q67 lab=hp}
C {lab_pin.sym} 4600 170 0 1 {name=q68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 140 0 0 {name=CHB W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4760 110 0 1 {name=q69 lab=hn}
C {lab_pin.sym} 4760 170 0 1 {name=q70 lab=VSS}
T {wire} 4600 220 0 0 0.25 0.25 {}
C {devices/capa.sym} 4600 280 0 0 {name=CW9 value=10f lvs_ignore=open}
C {lab_pin.sym} 4600 250 0 1 {name=q71 lab=sp}
C {lab_pin.sym} 4600 310 0 1 {name=q72 lab=VSS}
C {devices/capa.sym} 4760 280 0 0 {name=CW10 value=10f lvs_ignore=open}
C {lab_pin.sym} 4760 250 0 1 {name=q73 lab=sn}
C {lab_pin.sym} 4760 310 0 1 {name=q74 lab=VSS}
C {devices/capa.sym} 4600 420 0 0 {name=CW11 value=10f lvs_ignore=open}
C {lab_pin.sym} 4600 390 0 1 {name=q75 lab=hp}
C {lab_pin.sym} 4600 450 0 1 {name=q76 lab=VSS}
C {devices/capa.sym} 4760 420 0 0 {name=CW12 value=10f lvs_ignore=open}
C {lab_pin.sym} 4760 390 0 1 {name=q77 lab=hn}
C {lab_pin.sym} 4760 450 0 1 {name=q78 lab=VSS}
T {The held nodes follow C5 while it is reset, so the held-chopper benches have a DC path to the Gm8 gates.} 4200 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 560 0 0 {name=MSRAN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 530 0 1 {name=q79 lab=c7p}
C {lab_pin.sym} 4180 560 0 0 {name=q80 lab=rrl_rst}
C {lab_pin.sym} 4220 590 0 1 {name=q81 lab=hp}
C {lab_pin.sym} 4220 560 0 1 {name=q82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4360 560 0 0 {name=MSRAP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 530 0 1 {name=q83 lab=c7p}
C {lab_pin.sym} 4340 560 0 0 {name=q84 lab=rstb}
C {lab_pin.sym} 4380 590 0 1 {name=q85 lab=hp}
C {lab_pin.sym} 4380 560 0 1 {name=q86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 700 0 0 {name=MSRBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 670 0 1 {name=q87 lab=c7n}
C {lab_pin.sym} 4180 700 0 0 {name=q88 lab=rrl_rst}
C {lab_pin.sym} 4220 730 0 1 {name=q89 lab=hn}
C {lab_pin.sym} 4220 700 0 1 {name=q90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4360 700 0 0 {name=MSRBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 670 0 1 {name=q91 lab=c7n}
C {lab_pin.sym} 4340 700 0 0 {name=q92 lab=rstb}
C {lab_pin.sym} 4380 730 0 1 {name=q93 lab=hn}
C {lab_pin.sym} 4380 700 0 1 {name=q94 lab=VDD}
