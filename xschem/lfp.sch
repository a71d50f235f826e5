v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=x1}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=o4p}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=o4n}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=intp}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=intn}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=ibias}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=en}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=enb}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=ph1}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=ph1b}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=ph2}
C {devices/ipin.sym} -400 -100 0 0 {name=p16 lab=ph2b}
C {devices/ipin.sym} -400 -80 0 0 {name=p17 lab=lfp_rst}
T {reference diode, 5 uA, W/L 20 for headroom at ss} 40 -60 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MT4 L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l9 lab=s4}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 340 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=VDD}
T {Gm4 tail, 30 uA} 360 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MT5 L=1 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l13 lab=s5}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l16 lab=VDD}
T {Gm5 tail, 12 uA} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MT6A L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l17 lab=s6a}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1940 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MT6B L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l21 lab=s6b}
C {lab_pin.sym} 2060 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2100 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2100 0 0 1 {name=l24 lab=VDD}
T {Gm6 split tails, 2 uA each} 1960 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=MTC4 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 30 0 1 {name=l25 lab=sc4}
C {lab_pin.sym} 2540 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 2580 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2580 0 0 1 {name=l28 lab=VDD}
T {o4 CMFB tail, 4 uA} 2600 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 0 0 0 {name=MTC5 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 30 0 1 {name=l29 lab=sc5}
C {lab_pin.sym} 3020 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 3060 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 3060 0 0 1 {name=l32 lab=VDD}
T {int CMFB tail, 2 uA} 3080 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 0 0 0 {name=MTR L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 30 0 1 {name=l33 lab=vrefi}
C {lab_pin.sym} 3500 0 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 3540 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 3540 0 0 1 {name=l36 lab=VDD}
T {reference branch, 2 uA} 3560 -60 0 0 0.25 0.25 {}
T {CH1, NMOS only, 1.4 kOhm at ss_cold. A PMOS half would not conduct at 0.6 V and only loads the inputs} 40 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MC1N0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l37 lab=inp}
C {lab_pin.sym} -20 560 0 0 {name=l38 lab=ph1}
C {lab_pin.sym} 20 590 0 1 {name=l39 lab=g4p}
C {lab_pin.sym} 20 560 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MC1N1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l45 lab=inn}
C {lab_pin.sym} -20 840 0 0 {name=l46 lab=ph1}
C {lab_pin.sym} 20 870 0 1 {name=l47 lab=g4n}
C {lab_pin.sym} 20 840 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MC1N2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l53 lab=inp}
C {lab_pin.sym} -20 1120 0 0 {name=l54 lab=ph2}
C {lab_pin.sym} 20 1150 0 1 {name=l55 lab=g4n}
C {lab_pin.sym} 20 1120 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MC1N3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l61 lab=inn}
C {lab_pin.sym} -20 1400 0 0 {name=l62 lab=ph2}
C {lab_pin.sym} 20 1430 0 1 {name=l63 lab=g4p}
C {lab_pin.sym} 20 1400 0 1 {name=l64 lab=VSS}
T {CH1 dummies, shorted, clocked in antiphase, take back the charge that each switch leaves on the amplifier side. W from a sweep on the worst ripple sample} 240 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 560 0 0 {name=MC1D0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=ld1 lab=inp}
C {lab_pin.sym} 300 560 0 0 {name=ld2 lab=ph1b}
C {lab_pin.sym} 340 590 0 1 {name=ld3 lab=inp}
C {lab_pin.sym} 340 560 0 1 {name=ld4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 840 0 0 {name=MC1D1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 810 0 1 {name=ld5 lab=inn}
C {lab_pin.sym} 300 840 0 0 {name=ld6 lab=ph1b}
C {lab_pin.sym} 340 870 0 1 {name=ld7 lab=inn}
C {lab_pin.sym} 340 840 0 1 {name=ld8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1120 0 0 {name=MC1D2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1090 0 1 {name=ld9 lab=inp}
C {lab_pin.sym} 300 1120 0 0 {name=ld10 lab=ph2b}
C {lab_pin.sym} 340 1150 0 1 {name=ld11 lab=inp}
C {lab_pin.sym} 340 1120 0 1 {name=ld12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1400 0 0 {name=MC1D3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1370 0 1 {name=ld13 lab=inn}
C {lab_pin.sym} 300 1400 0 0 {name=ld14 lab=ph2b}
C {lab_pin.sym} 340 1430 0 1 {name=ld15 lab=inn}
C {lab_pin.sym} 340 1400 0 1 {name=ld16 lab=VSS}
C {devices/capa.sym} 0 1680 0 0 {name=CW1 value=15f lvs_ignore=open}
C {lab_pin.sym} 0 1650 0 1 {name=l69 lab=g4p}
C {lab_pin.sym} 0 1710 0 1 {name=l70 lab=VSS}
C {devices/capa.sym} 160 1680 0 0 {name=CW2 value=15f lvs_ignore=open}
C {lab_pin.sym} 160 1650 0 1 {name=l71 lab=g4n}
C {lab_pin.sym} 160 1710 0 1 {name=l72 lab=VSS}
T {wire} 40 1620 0 0 0.25 0.25 {}
T {Gm4 pair, 15 uA per side, W/L 30 for gm, 120 um2 to keep the tap pole high} 520 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 280 0 0 {name=M4A L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l73 lab=o4n}
C {lab_pin.sym} 460 280 0 0 {name=l74 lab=g4p}
C {lab_pin.sym} 500 250 0 1 {name=l75 lab=s4}
C {lab_pin.sym} 500 280 0 1 {name=l76 lab=s4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 280 0 0 {name=M4B L=2 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 310 0 1 {name=l77 lab=o4p}
C {lab_pin.sym} 620 280 0 0 {name=l78 lab=g4n}
C {lab_pin.sym} 660 250 0 1 {name=l79 lab=s4}
C {lab_pin.sym} 660 280 0 1 {name=l80 lab=s4}
T {loads, lvt cascode over 20 kOhm, large area for 1/f, low gate voltage for the CMFB range} 520 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 560 0 0 {name=MKA L=8 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 530 0 1 {name=l81 lab=o4n}
C {lab_pin.sym} 460 560 0 0 {name=l82 lab=vcm4}
C {lab_pin.sym} 500 590 0 1 {name=l83 lab=ra}
C {lab_pin.sym} 500 560 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 560 0 0 {name=MKB L=8 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l85 lab=o4p}
C {lab_pin.sym} 620 560 0 0 {name=l86 lab=vcm4}
C {lab_pin.sym} 660 590 0 1 {name=l87 lab=rb}
C {lab_pin.sym} 660 560 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 840 0 0 {name=RLA L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 810 0 1 {name=l89 lab=ra}
C {lab_pin.sym} 480 870 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 460 840 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 840 0 0 {name=RLB L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 810 0 1 {name=l92 lab=rb}
C {lab_pin.sym} 640 870 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 620 840 0 0 {name=l94 lab=VSS}
C {devices/capa.sym} 800 420 0 0 {name=CW3 value=20f lvs_ignore=open}
C {lab_pin.sym} 800 390 0 1 {name=l95 lab=o4p}
C {lab_pin.sym} 800 450 0 1 {name=l96 lab=VSS}
C {devices/capa.sym} 960 420 0 0 {name=CW4 value=20f lvs_ignore=open}
C {lab_pin.sym} 960 390 0 1 {name=l97 lab=o4n}
C {lab_pin.sym} 960 450 0 1 {name=l98 lab=VSS}
T {wire} 840 360 0 0 0.25 0.25 {}
T {o4 CMFB sense pair} 2600 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 280 0 0 {name=MSA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 310 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2540 280 0 0 {name=l100 lab=o4p}
C {lab_pin.sym} 2580 250 0 1 {name=l101 lab=sc4}
C {lab_pin.sym} 2580 280 0 1 {name=l102 lab=sc4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 280 0 0 {name=MSB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 310 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2700 280 0 0 {name=l104 lab=o4n}
C {lab_pin.sym} 2740 250 0 1 {name=l105 lab=sc4}
C {lab_pin.sym} 2740 280 0 1 {name=l106 lab=sc4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 280 0 0 {name=MSR L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 310 0 1 {name=l107 lab=vcm4}
C {lab_pin.sym} 2860 280 0 0 {name=l108 lab=vrefo}
C {lab_pin.sym} 2900 250 0 1 {name=l109 lab=sc4}
C {lab_pin.sym} 2900 280 0 1 {name=l110 lab=sc4}
T {load replica, 1/8 scale} 2920 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 700 0 0 {name=MND4 L=8 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 670 0 1 {name=l111 lab=vcm4}
C {lab_pin.sym} 2860 700 0 0 {name=l112 lab=vcm4}
C {lab_pin.sym} 2900 730 0 1 {name=l113 lab=nd4}
C {lab_pin.sym} 2900 700 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 840 0 0 {name=RND4 L=168 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 810 0 1 {name=l115 lab=nd4}
C {lab_pin.sym} 2880 870 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2860 840 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 700 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 670 0 1 {name=l118 lab=vcm4}
C {lab_pin.sym} 2700 700 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 2740 730 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2740 700 0 1 {name=l121 lab=VSS}
T {power-down clamp} 2760 640 0 0 0.25 0.25 {}
T {vrefi about 0.44 V at tt, low enough to keep the Gm5 pair saturated at ff_hot} 3560 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3520 420 0 0 {name=RR2 L=210 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3520 390 0 1 {name=l122 lab=vrefi}
C {lab_pin.sym} 3520 450 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3500 420 0 0 {name=l124 lab=VSS}
T {vrefo 0.56 of the Gm4 tail node, tracks the pair headroom over corners} 3880 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 280 0 0 {name=RR1 L=528 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3840 250 0 1 {name=l125 lab=s4}
C {lab_pin.sym} 3840 310 0 1 {name=l126 lab=vrefo}
C {lab_pin.sym} 3820 280 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 420 0 0 {name=RR3 L=672 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3840 390 0 1 {name=l128 lab=vrefo}
C {lab_pin.sym} 3840 450 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 3820 420 0 0 {name=l130 lab=VSS}
T {CH2 into the virtual grounds} 1000 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 840 0 0 {name=MC2N0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l131 lab=o4p}
C {lab_pin.sym} 940 840 0 0 {name=l132 lab=ph1}
C {lab_pin.sym} 980 870 0 1 {name=l133 lab=vgp}
C {lab_pin.sym} 980 840 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 840 0 0 {name=MC2P0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 870 0 1 {name=l135 lab=o4p}
C {lab_pin.sym} 1100 840 0 0 {name=l136 lab=ph1b}
C {lab_pin.sym} 1140 810 0 1 {name=l137 lab=vgp}
C {lab_pin.sym} 1140 840 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 980 0 0 {name=MC2N1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 950 0 1 {name=l139 lab=o4n}
C {lab_pin.sym} 940 980 0 0 {name=l140 lab=ph1}
C {lab_pin.sym} 980 1010 0 1 {name=l141 lab=vgn}
C {lab_pin.sym} 980 980 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 980 0 0 {name=MC2P1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1010 0 1 {name=l143 lab=o4n}
C {lab_pin.sym} 1100 980 0 0 {name=l144 lab=ph1b}
C {lab_pin.sym} 1140 950 0 1 {name=l145 lab=vgn}
C {lab_pin.sym} 1140 980 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 1120 0 0 {name=MC2N2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1090 0 1 {name=l147 lab=o4p}
C {lab_pin.sym} 940 1120 0 0 {name=l148 lab=ph2}
C {lab_pin.sym} 980 1150 0 1 {name=l149 lab=vgn}
C {lab_pin.sym} 980 1120 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1120 0 0 {name=MC2P2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1150 0 1 {name=l151 lab=o4p}
C {lab_pin.sym} 1100 1120 0 0 {name=l152 lab=ph2b}
C {lab_pin.sym} 1140 1090 0 1 {name=l153 lab=vgn}
C {lab_pin.sym} 1140 1120 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 1260 0 0 {name=MC2N3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1230 0 1 {name=l155 lab=o4n}
C {lab_pin.sym} 940 1260 0 0 {name=l156 lab=ph2}
C {lab_pin.sym} 980 1290 0 1 {name=l157 lab=vgp}
C {lab_pin.sym} 980 1260 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1260 0 0 {name=MC2P3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1290 0 1 {name=l159 lab=o4n}
C {lab_pin.sym} 1100 1260 0 0 {name=l160 lab=ph2b}
C {lab_pin.sym} 1140 1230 0 1 {name=l161 lab=vgp}
C {lab_pin.sym} 1140 1260 0 1 {name=l162 lab=VDD}
T {Gm5 pair, 6 uA per side, W/L 60 for gm at the virtual ground and tail headroom} 1320 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 280 0 0 {name=M5A L=4 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 310 0 1 {name=l163 lab=intn}
C {lab_pin.sym} 1260 280 0 0 {name=l164 lab=vgp}
C {lab_pin.sym} 1300 250 0 1 {name=l165 lab=s5}
C {lab_pin.sym} 1300 280 0 1 {name=l166 lab=s5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 280 0 0 {name=M5B L=4 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 310 0 1 {name=l167 lab=intp}
C {lab_pin.sym} 1420 280 0 0 {name=l168 lab=vgn}
C {lab_pin.sym} 1460 250 0 1 {name=l169 lab=s5}
C {lab_pin.sym} 1460 280 0 1 {name=l170 lab=s5}
T {Gm5 loads, long L for low gm and 1/f} 1320 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 700 0 0 {name=ML5A L=16 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 1 {name=l171 lab=intn}
C {lab_pin.sym} 1260 700 0 0 {name=l172 lab=vcm5}
C {lab_pin.sym} 1300 730 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1300 700 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 700 0 0 {name=ML5B L=16 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l175 lab=intp}
C {lab_pin.sym} 1420 700 0 0 {name=l176 lab=vcm5}
C {lab_pin.sym} 1460 730 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1460 700 0 1 {name=l178 lab=VSS}
T {C3, 20 pF each side} 1640 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 420 0 0 {name=C3A W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 390 0 1 {name=l179 lab=intn}
C {lab_pin.sym} 1600 450 0 1 {name=l180 lab=vgp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 420 0 0 {name=C3B W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 390 0 1 {name=l181 lab=intp}
C {lab_pin.sym} 1760 450 0 1 {name=l182 lab=vgn}
T {C3 reset, lvt transmission gates because vg sits mid-rail at ss_cold} 1640 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 700 0 0 {name=MRIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l183 lab=intp}
C {lab_pin.sym} 1580 700 0 0 {name=l184 lab=lfp_rst}
C {lab_pin.sym} 1620 730 0 1 {name=l185 lab=intn}
C {lab_pin.sym} 1620 700 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 700 0 0 {name=MRIP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 730 0 1 {name=l187 lab=intp}
C {lab_pin.sym} 1740 700 0 0 {name=l188 lab=rstb}
C {lab_pin.sym} 1780 670 0 1 {name=l189 lab=intn}
C {lab_pin.sym} 1780 700 0 1 {name=l190 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 840 0 0 {name=MRVN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l191 lab=vgp}
C {lab_pin.sym} 1580 840 0 0 {name=l192 lab=lfp_rst}
C {lab_pin.sym} 1620 870 0 1 {name=l193 lab=vgn}
C {lab_pin.sym} 1620 840 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 840 0 0 {name=MRVP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 870 0 1 {name=l195 lab=vgp}
C {lab_pin.sym} 1740 840 0 0 {name=l196 lab=rstb}
C {lab_pin.sym} 1780 810 0 1 {name=l197 lab=vgn}
C {lab_pin.sym} 1780 840 0 1 {name=l198 lab=VDD}
C {sky130_stdcells/inv_1.sym} 1920 840 0 0 {name=xinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1880 840 0 0 {name=l199 lab=lfp_rst}
C {lab_pin.sym} 1960 840 0 1 {name=l200 lab=rstb}
C {devices/capa.sym} 1600 1120 0 0 {name=CW5 value=15f lvs_ignore=open}
C {lab_pin.sym} 1600 1090 0 1 {name=l201 lab=vgp}
C {lab_pin.sym} 1600 1150 0 1 {name=l202 lab=VSS}
C {devices/capa.sym} 1760 1120 0 0 {name=CW6 value=15f lvs_ignore=open}
C {lab_pin.sym} 1760 1090 0 1 {name=l203 lab=vgn}
C {lab_pin.sym} 1760 1150 0 1 {name=l204 lab=VSS}
C {devices/capa.sym} 1920 1120 0 0 {name=CW7 value=20f lvs_ignore=open}
C {lab_pin.sym} 1920 1090 0 1 {name=l205 lab=intp}
C {lab_pin.sym} 1920 1150 0 1 {name=l206 lab=VSS}
C {devices/capa.sym} 2080 1120 0 0 {name=CW8 value=20f lvs_ignore=open}
C {lab_pin.sym} 2080 1090 0 1 {name=l207 lab=intn}
C {lab_pin.sym} 2080 1150 0 1 {name=l208 lab=VSS}
T {wire} 1640 1060 0 0 0.25 0.25 {}
T {int CMFB sense pair} 3080 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 280 0 0 {name=MIA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 310 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 3020 280 0 0 {name=l210 lab=intp}
C {lab_pin.sym} 3060 250 0 1 {name=l211 lab=sc5}
C {lab_pin.sym} 3060 280 0 1 {name=l212 lab=sc5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 280 0 0 {name=MIB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 310 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 3180 280 0 0 {name=l214 lab=intn}
C {lab_pin.sym} 3220 250 0 1 {name=l215 lab=sc5}
C {lab_pin.sym} 3220 280 0 1 {name=l216 lab=sc5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 280 0 0 {name=MIR L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 310 0 1 {name=l217 lab=vcm5}
C {lab_pin.sym} 3340 280 0 0 {name=l218 lab=vrefi}
C {lab_pin.sym} 3380 250 0 1 {name=l219 lab=sc5}
C {lab_pin.sym} 3380 280 0 1 {name=l220 lab=sc5}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=MND5 L=16 W=5.33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l221 lab=vcm5}
C {lab_pin.sym} 3180 700 0 0 {name=l222 lab=vcm5}
C {lab_pin.sym} 3220 730 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 3220 700 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 700 0 0 {name=MPD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 670 0 1 {name=l225 lab=vcm5}
C {lab_pin.sym} 3340 700 0 0 {name=l226 lab=enb}
C {lab_pin.sym} 3380 730 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 3380 700 0 1 {name=l228 lab=VSS}
T {Gm6, degenerated, about 2.5 uS into x1. A larger Gm6 speeds the LFP's slow settling component but makes the wake-up overshoot at ss_cold and costs first-stage phase margin} 1960 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 280 0 0 {name=M6A L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 310 0 1 {name=l229 lab=d6}
C {lab_pin.sym} 1900 280 0 0 {name=l230 lab=intp}
C {lab_pin.sym} 1940 250 0 1 {name=l231 lab=s6a}
C {lab_pin.sym} 1940 280 0 1 {name=l232 lab=s6a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 280 0 0 {name=M6B L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 310 0 1 {name=l233 lab=x1}
C {lab_pin.sym} 2060 280 0 0 {name=l234 lab=intn}
C {lab_pin.sym} 2100 250 0 1 {name=l235 lab=s6b}
C {lab_pin.sym} 2100 280 0 1 {name=l236 lab=s6b}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 280 0 0 {name=R6 L=750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 250 0 1 {name=l237 lab=s6a}
C {lab_pin.sym} 2240 310 0 1 {name=l238 lab=s6b}
C {lab_pin.sym} 2220 280 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 700 0 0 {name=M6D L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 670 0 1 {name=l240 lab=d6}
C {lab_pin.sym} 1900 700 0 0 {name=l241 lab=d6}
C {lab_pin.sym} 1940 730 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 1940 700 0 1 {name=l243 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 700 0 0 {name=M6M L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 1 {name=l244 lab=x1}
C {lab_pin.sym} 2060 700 0 0 {name=l245 lab=d6}
C {lab_pin.sym} 2100 730 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 2100 700 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 700 0 0 {name=MPD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 670 0 1 {name=l248 lab=d6}
C {lab_pin.sym} 2220 700 0 0 {name=l249 lab=enb}
C {lab_pin.sym} 2260 730 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 2260 700 0 1 {name=l251 lab=VSS}
