v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=enb}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=ibias}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=ph1}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=ph1b}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=ph2}
C {devices/opin.sym} -400 -420 0 0 {name=p10 lab=ph2b}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=clk_ok}
T {Clock gating, phase 1 held while en is low} -100 -500 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 0 -400 0 0 {name=XI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -400 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 -400 0 1 {name=l2 lab=clkb}
C {sky130_stdcells/nand2_1.sym} 200 -400 0 0 {name=XG1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 -420 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 140 -380 0 0 {name=l4 lab=en}
C {lab_pin.sym} 260 -400 0 1 {name=l5 lab=x}
C {sky130_stdcells/inv_1.sym} 400 -400 0 0 {name=XI2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 -400 0 0 {name=l6 lab=x}
C {lab_pin.sym} 440 -400 0 1 {name=l7 lab=xb}
T {Non-overlapping phases} -100 -250 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 600 -200 0 0 {name=XN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 -220 0 0 {name=l8 lab=xb}
C {lab_pin.sym} 540 -180 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 660 -200 0 1 {name=l10 lab=n1}
C {sky130_stdcells/nor2_1.sym} 600 0 0 0 {name=XN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 -20 0 0 {name=l11 lab=x}
C {lab_pin.sym} 540 20 0 0 {name=l12 lab=d1}
C {lab_pin.sym} 660 0 0 1 {name=l13 lab=n2}
C {sky130_stdcells/clkbuf_8.sym} 900 -250 0 0 {name=XB1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 -250 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 940 -250 0 1 {name=l15 lab=ph1}
C {sky130_stdcells/clkinv_8.sym} 900 -150 0 0 {name=XB2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 -150 0 0 {name=l16 lab=n1}
C {lab_pin.sym} 940 -150 0 1 {name=l17 lab=ph1b}
C {sky130_stdcells/clkbuf_8.sym} 900 0 0 0 {name=XB3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 940 0 0 1 {name=l19 lab=ph2}
C {sky130_stdcells/clkinv_8.sym} 900 100 0 0 {name=XB4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 100 0 0 {name=l20 lab=n2}
C {lab_pin.sym} 940 100 0 1 {name=l21 lab=ph2b}
T {drive the chopper lines, about 0.5 pF each} 1000 -200 0 0 0.2 0.2 {}
T {RC delays set the non-overlap} -100 200 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=XD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 300 0 0 {name=l22 lab=ph1}
C {lab_pin.sym} 40 300 0 1 {name=l23 lab=r1}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 330 0 0 {name=RD1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 300 0 1 {name=l24 lab=c1}
C {lab_pin.sym} 150 360 0 1 {name=l25 lab=r1}
C {lab_pin.sym} 130 330 0 0 {name=l26 lab=VSS}
T {about 100 kOhm} 180 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 390 0 0 {name=CD1 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 250 360 0 1 {name=l27 lab=c1}
C {lab_pin.sym} 250 420 0 1 {name=l28 lab=VSS}
T {about 0.3 pF, 20 ns} 280 370 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 400 300 0 0 {name=XD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 300 0 0 {name=l29 lab=c1}
C {lab_pin.sym} 440 300 0 1 {name=l30 lab=d1}
C {sky130_stdcells/inv_1.sym} 0 550 0 0 {name=XD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 550 0 0 {name=l31 lab=ph2}
C {lab_pin.sym} 40 550 0 1 {name=l32 lab=r2}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 580 0 0 {name=RD2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 550 0 1 {name=l33 lab=c2}
C {lab_pin.sym} 150 610 0 1 {name=l34 lab=r2}
C {lab_pin.sym} 130 580 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 640 0 0 {name=CD2 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 250 610 0 1 {name=l36 lab=c2}
C {lab_pin.sym} 250 670 0 1 {name=l37 lab=VSS}
C {sky130_stdcells/inv_1.sym} 400 550 0 0 {name=XD4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 550 0 0 {name=l38 lab=c2}
C {lab_pin.sym} 440 550 0 1 {name=l39 lab=d2}
T {Missing-edge detector} 1400 -500 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 1300 -650 0 0 {name=XE4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 -650 0 0 {name=l40 lab=clk}
C {lab_pin.sym} 1340 -650 0 1 {name=l41 lab=r3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 -620 0 0 {name=RD3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1450 -650 0 1 {name=l42 lab=c3}
C {lab_pin.sym} 1450 -590 0 1 {name=l43 lab=r3}
C {lab_pin.sym} 1430 -620 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -560 0 0 {name=CD3 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1550 -590 0 1 {name=l45 lab=c3}
C {lab_pin.sym} 1550 -530 0 1 {name=l46 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1700 -650 0 0 {name=XE5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 -650 0 0 {name=l47 lab=c3}
C {lab_pin.sym} 1740 -650 0 1 {name=l48 lab=clkd}
C {sky130_stdcells/xor2_1.sym} 1500 -400 0 0 {name=XE1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 -420 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 1440 -380 0 0 {name=l50 lab=clkd}
C {lab_pin.sym} 1560 -400 0 1 {name=l51 lab=edge}
C {sky130_stdcells/and2_1.sym} 1750 -400 0 0 {name=XE6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1690 -420 0 0 {name=l52 lab=edge}
C {lab_pin.sym} 1690 -380 0 0 {name=l53 lab=en}
C {lab_pin.sym} 1810 -400 0 1 {name=l54 lab=pulse}
T {pulse on every clk edge, none from en} 1580 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MR0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 1520 -170 0 1 {name=l57 lab=ibias}
C {lab_pin.sym} 1520 -200 0 1 {name=l58 lab=VDD}
T {reference diode, 5 uA} 1570 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MR1 L=5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 1820 -170 0 1 {name=l61 lab=ramp}
C {lab_pin.sym} 1820 -200 0 1 {name=l62 lab=VDD}
T {timer current, about 0.25 uA} 1870 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CT W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l63 lab=ramp}
C {lab_pin.sym} 1900 30 0 1 {name=l64 lab=VSS}
T {timer, about 1.9 pF, trips 4 us after the last edge} 1930 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l65 lab=ramp}
C {lab_pin.sym} 1680 0 0 0 {name=l66 lab=pulse}
C {lab_pin.sym} 1720 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l68 lab=VSS}
T {reset on every edge} 1770 -20 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 2100 -100 0 0 {name=XE2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2060 -100 0 0 {name=l69 lab=ramp}
C {lab_pin.sym} 2140 -100 0 1 {name=l70 lab=rampb}
C {sky130_stdcells/and2_1.sym} 2300 -100 0 0 {name=XE3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2240 -120 0 0 {name=l71 lab=rampb}
C {lab_pin.sym} 2240 -80 0 0 {name=l72 lab=en}
C {lab_pin.sym} 2360 -100 0 1 {name=l73 lab=clk_ok}
T {Power-down, standard VT} 1400 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 350 0 0 {name=MX1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 320 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1480 350 0 0 {name=l75 lab=en}
C {lab_pin.sym} 1520 380 0 1 {name=l76 lab=ibias}
C {lab_pin.sym} 1520 350 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 350 0 0 {name=MX2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 320 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1680 350 0 0 {name=l79 lab=en}
C {lab_pin.sym} 1720 380 0 1 {name=l80 lab=ramp}
C {lab_pin.sym} 1720 350 0 1 {name=l81 lab=VDD}
T {timer held tripped} 1770 330 0 0 0.25 0.25 {}
C {devices/capa.sym} 2600 0 0 0 {name=CW1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2600 -30 0 1 {name=l82 lab=clk}
C {lab_pin.sym} 2600 30 0 1 {name=l83 lab=VSS}
T {wire} 2620 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2750 0 0 0 {name=CW2 value=20f lvs_ignore=open}
C {lab_pin.sym} 2750 -30 0 1 {name=l84 lab=ph1}
C {lab_pin.sym} 2750 30 0 1 {name=l85 lab=VSS}
T {wire} 2770 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 0 0 0 {name=CW3 value=20f lvs_ignore=open}
C {lab_pin.sym} 2900 -30 0 1 {name=l86 lab=ph1b}
C {lab_pin.sym} 2900 30 0 1 {name=l87 lab=VSS}
T {wire} 2920 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3050 0 0 0 {name=CW4 value=20f lvs_ignore=open}
C {lab_pin.sym} 3050 -30 0 1 {name=l88 lab=ph2}
C {lab_pin.sym} 3050 30 0 1 {name=l89 lab=VSS}
T {wire} 3070 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 0 0 0 {name=CW5 value=20f lvs_ignore=open}
C {lab_pin.sym} 3200 -30 0 1 {name=l90 lab=ph2b}
C {lab_pin.sym} 3200 30 0 1 {name=l91 lab=VSS}
T {wire} 3220 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3350 0 0 0 {name=CW6 value=5f lvs_ignore=open}
C {lab_pin.sym} 3350 -30 0 1 {name=l92 lab=ramp}
C {lab_pin.sym} 3350 30 0 1 {name=l93 lab=VSS}
T {wire} 3370 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 0 0 0 {name=CW7 value=5f lvs_ignore=open}
C {lab_pin.sym} 3500 -30 0 1 {name=l94 lab=clk_ok}
C {lab_pin.sym} 3500 30 0 1 {name=l95 lab=VSS}
T {wire} 3520 -10 0 0 0.2 0.2 {}
