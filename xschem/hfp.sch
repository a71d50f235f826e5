v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference and PMOS mirrors} -60 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPR L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {5 uA reference diode, wide for 0.35 V compliance at ss} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPS L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=ab_n}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=VDD}
T {5 uA into NMOS class-AB stack} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPS2 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=ref2}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDD}
T {5 uA into Gm2 reference diode} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=ref2}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=ref2}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
T {Half of MN1A at half its current, tracks x1} 60 -20 0 0 0.2 0.2 {}
T {Gm1} 440 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MPT L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -600 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 520 -570 0 1 {name=l19 lab=tail1}
C {lab_pin.sym} 520 -600 0 1 {name=l20 lab=VDD}
T {Gm1 tail, 4x reference, 20 uA} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -380 0 0 {name=MP1A L=3 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=l21 lab=tail1}
C {lab_pin.sym} 380 -380 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 420 -350 0 1 {name=l23 lab=y1}
C {lab_pin.sym} 420 -380 0 1 {name=l24 lab=tail1}
T {Gm1 pair, 270 um2 each for offset} 460 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -380 0 0 {name=MP1B L=3 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l25 lab=tail1}
C {lab_pin.sym} 780 -380 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 820 -350 0 1 {name=l27 lab=x1}
C {lab_pin.sym} 820 -380 0 1 {name=l28 lab=tail1}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN1A L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 780 -100 0 0 {name=l30 lab=x1}
C {lab_pin.sym} 820 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l32 lab=VSS}
T {Mirror diode, long L, gm well below gm1} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN1B L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l33 lab=y1}
C {lab_pin.sym} 380 -100 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 420 -70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l36 lab=VSS}
T {x1 is the mirror input, so current into x1 lowers y1 and raises out} 380 30 0 0 0.2 0.2 {}
T {Gm2} 1240 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MP2D L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l37 lab=vdd_gated}
C {lab_pin.sym} 1180 -600 0 0 {name=l38 lab=mirror2}
C {lab_pin.sym} 1220 -570 0 1 {name=l39 lab=mirror2}
C {lab_pin.sym} 1220 -600 0 1 {name=l40 lab=vdd_gated}
T {Gm2 mirror, lvt for headroom over Gm2 pair} 1260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -600 0 0 {name=MP2M L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l41 lab=vdd_gated}
C {lab_pin.sym} 1480 -600 0 0 {name=l42 lab=mirror2}
C {lab_pin.sym} 1520 -570 0 1 {name=l43 lab=gate_p}
C {lab_pin.sym} 1520 -600 0 1 {name=l44 lab=vdd_gated}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=MN2A L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l45 lab=mirror2}
C {lab_pin.sym} 1180 -300 0 0 {name=l46 lab=y1}
C {lab_pin.sym} 1220 -270 0 1 {name=l47 lab=tail2}
C {lab_pin.sym} 1220 -300 0 1 {name=l48 lab=VSS}
T {Gm2 pair, lvt so tail2 keeps headroom below x1} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=MN2B L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l49 lab=gate_n}
C {lab_pin.sym} 1480 -300 0 0 {name=l50 lab=ref2}
C {lab_pin.sym} 1520 -270 0 1 {name=l51 lab=tail2}
C {lab_pin.sym} 1520 -300 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 -100 0 0 {name=MN2T L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 1 {name=l53 lab=tail2}
C {lab_pin.sym} 1330 -100 0 0 {name=l54 lab=bias_n}
C {lab_pin.sym} 1370 -70 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1370 -100 0 1 {name=l56 lab=VSS}
T {Gm2 tail, 4x MNB1, 20 uA} 1410 -120 0 0 0.2 0.2 {}
T {Class-AB control} 1940 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=MPB1 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l57 lab=vdd_gated}
C {lab_pin.sym} 1980 -600 0 0 {name=l58 lab=stack_p}
C {lab_pin.sym} 2020 -570 0 1 {name=l59 lab=stack_p}
C {lab_pin.sym} 2020 -600 0 1 {name=l60 lab=vdd_gated}
T {MPO / 3} 2060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -450 0 0 {name=MPB2 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 1 {name=l61 lab=stack_p}
C {lab_pin.sym} 1980 -450 0 0 {name=l62 lab=ab_p}
C {lab_pin.sym} 2020 -420 0 1 {name=l63 lab=ab_p}
C {lab_pin.sym} 2020 -450 0 1 {name=l64 lab=vdd_gated}
T {Replica of MPAB} 2060 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -250 0 0 {name=MNS L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l65 lab=ab_p}
C {lab_pin.sym} 1980 -250 0 0 {name=l66 lab=bias_n}
C {lab_pin.sym} 2020 -220 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2020 -250 0 1 {name=l68 lab=VSS}
T {5 uA sink for PMOS stack} 2060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -450 0 0 {name=MPAB L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -480 0 1 {name=l69 lab=gate_p}
C {lab_pin.sym} 2380 -450 0 0 {name=l70 lab=ab_p}
C {lab_pin.sym} 2420 -420 0 1 {name=l71 lab=gate_n}
C {lab_pin.sym} 2420 -450 0 1 {name=l72 lab=vdd_gated}
T {Floating class-AB pair, shares 10 uA} 2460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -250 0 0 {name=MNAB L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l73 lab=gate_p}
C {lab_pin.sym} 2380 -250 0 0 {name=l74 lab=ab_n}
C {lab_pin.sym} 2420 -220 0 1 {name=l75 lab=gate_n}
C {lab_pin.sym} 2420 -250 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -50 0 0 {name=MNB2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l77 lab=ab_n}
C {lab_pin.sym} 1980 -50 0 0 {name=l78 lab=ab_n}
C {lab_pin.sym} 2020 -20 0 1 {name=l79 lab=bias_n}
C {lab_pin.sym} 2020 -50 0 1 {name=l80 lab=VSS}
T {Replica of MNAB} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 100 0 0 {name=MNB1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l81 lab=bias_n}
C {lab_pin.sym} 1980 100 0 0 {name=l82 lab=bias_n}
C {lab_pin.sym} 2020 130 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=l84 lab=VSS}
T {MNO / 3, also the NMOS bias} 2060 80 0 0 0.2 0.2 {}
T {Gm3 output} 2840 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -600 0 0 {name=MPO L=0.5 W=45 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l85 lab=vdd_gated}
C {lab_pin.sym} 2780 -600 0 0 {name=l86 lab=gate_p}
C {lab_pin.sym} 2820 -570 0 1 {name=l87 lab=out}
C {lab_pin.sym} 2820 -600 0 1 {name=l88 lab=vdd_gated}
T {About 25 uA quiescent} 2860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -250 0 0 {name=MNO L=0.5 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 1 {name=l89 lab=out}
C {lab_pin.sym} 2780 -250 0 0 {name=l90 lab=gate_n}
C {lab_pin.sym} 2820 -220 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2820 -250 0 1 {name=l92 lab=VSS}
T {About 25 uA quiescent} 2860 -270 0 0 0.2 0.2 {}
T {Nested Miller} 3240 -820 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -600 0 0 {name=C1 W=30 L=30 MF=14 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3300 -630 0 1 {name=l93 lab=y1}
C {lab_pin.sym} 3300 -570 0 1 {name=l94 lab=out}
T {Outer Miller, 25 pF, keeps the follower crossing below the tap pole} 3360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -400 0 0 {name=C2A W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3300 -430 0 1 {name=l95 lab=gate_p}
C {lab_pin.sym} 3300 -370 0 1 {name=l96 lab=out}
T {Inner Miller, 1 pF to each gate} 3360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -250 0 0 {name=C2B W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3300 -280 0 1 {name=l97 lab=gate_n}
C {lab_pin.sym} 3300 -220 0 1 {name=l98 lab=out}
T {Power-down} -60 220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPH L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l100 lab=enb}
C {lab_pin.sym} 20 430 0 1 {name=l101 lab=vdd_gated}
C {lab_pin.sym} 20 400 0 1 {name=l102 lab=VDD}
T {Header for every lvt PMOS, which leaks when hot} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l104 lab=en}
C {lab_pin.sym} 420 430 0 1 {name=l105 lab=ibias}
C {lab_pin.sym} 420 400 0 1 {name=l106 lab=VDD}
T {Mirror gates to VDD} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l107 lab=bias_n}
C {lab_pin.sym} 680 400 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 720 430 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l110 lab=VSS}
T {Pull-downs} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MND2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l111 lab=x1}
C {lab_pin.sym} 980 400 0 0 {name=l112 lab=enb}
C {lab_pin.sym} 1020 430 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MND3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l115 lab=y1}
C {lab_pin.sym} 1280 400 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 1320 430 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MND4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l119 lab=gate_n}
C {lab_pin.sym} 1580 400 0 0 {name=l120 lab=enb}
C {lab_pin.sym} 1620 430 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MND5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l123 lab=out}
C {lab_pin.sym} 1880 400 0 0 {name=l124 lab=enb}
C {lab_pin.sym} 1920 430 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1920 400 0 1 {name=l126 lab=VSS}
T {wire} 2340 220 0 0 0.35 0.35 {}
C {devices/capa.sym} 2400 400 0 0 {name=CW1 value=10f lvs_ignore=open}
C {lab_pin.sym} 2400 370 0 1 {name=l127 lab=x1}
C {lab_pin.sym} 2400 430 0 1 {name=l128 lab=VSS}
C {devices/capa.sym} 2520 400 0 0 {name=CW2 value=20f lvs_ignore=open}
C {lab_pin.sym} 2520 370 0 1 {name=l129 lab=y1}
C {lab_pin.sym} 2520 430 0 1 {name=l130 lab=VSS}
C {devices/capa.sym} 2640 400 0 0 {name=CW3 value=10f lvs_ignore=open}
C {lab_pin.sym} 2640 370 0 1 {name=l131 lab=tail1}
C {lab_pin.sym} 2640 430 0 1 {name=l132 lab=VSS}
C {devices/capa.sym} 2760 400 0 0 {name=CW4 value=10f lvs_ignore=open}
C {lab_pin.sym} 2760 370 0 1 {name=l133 lab=gate_p}
C {lab_pin.sym} 2760 430 0 1 {name=l134 lab=VSS}
C {devices/capa.sym} 2880 400 0 0 {name=CW5 value=10f lvs_ignore=open}
C {lab_pin.sym} 2880 370 0 1 {name=l135 lab=gate_n}
C {lab_pin.sym} 2880 430 0 1 {name=l136 lab=VSS}
C {devices/capa.sym} 3000 400 0 0 {name=CW6 value=30f lvs_ignore=open}
C {lab_pin.sym} 3000 370 0 1 {name=l137 lab=out}
C {lab_pin.sym} 3000 430 0 1 {name=l138 lab=VSS}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -680 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -660 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -640 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -620 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -600 0 0 {name=p6 lab=x1}
C {devices/iopin.sym} -400 -580 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 -560 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -400 -540 0 0 {name=p9 lab=enb}
