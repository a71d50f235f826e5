v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=outa}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=outb}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=tapa}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=tapb}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=sel[31]}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=sel[30]}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=sel[29]}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=sel[28]}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=sel[27]}
C {devices/ipin.sym} -400 -380 0 0 {name=p12 lab=sel[26]}
C {devices/ipin.sym} -400 -360 0 0 {name=p13 lab=sel[25]}
C {devices/ipin.sym} -400 -340 0 0 {name=p14 lab=sel[24]}
C {devices/ipin.sym} -400 -320 0 0 {name=p15 lab=sel[23]}
C {devices/ipin.sym} -400 -300 0 0 {name=p16 lab=sel[22]}
C {devices/ipin.sym} -400 -280 0 0 {name=p17 lab=sel[21]}
C {devices/ipin.sym} -400 -260 0 0 {name=p18 lab=sel[20]}
C {devices/ipin.sym} -400 -240 0 0 {name=p19 lab=sel[19]}
C {devices/ipin.sym} -400 -220 0 0 {name=p20 lab=sel[18]}
C {devices/ipin.sym} -400 -200 0 0 {name=p21 lab=sel[17]}
C {devices/ipin.sym} -400 -180 0 0 {name=p22 lab=sel[16]}
C {devices/ipin.sym} -400 -160 0 0 {name=p23 lab=sel[15]}
C {devices/ipin.sym} -400 -140 0 0 {name=p24 lab=sel[14]}
C {devices/ipin.sym} -400 -120 0 0 {name=p25 lab=sel[13]}
C {devices/ipin.sym} -400 -100 0 0 {name=p26 lab=sel[12]}
C {devices/ipin.sym} -400 -80 0 0 {name=p27 lab=sel[11]}
C {devices/ipin.sym} -400 -60 0 0 {name=p28 lab=sel[10]}
C {devices/ipin.sym} -400 -40 0 0 {name=p29 lab=sel[9]}
C {devices/ipin.sym} -400 -20 0 0 {name=p30 lab=sel[8]}
C {devices/ipin.sym} -400 0 0 0 {name=p31 lab=sel[7]}
C {devices/ipin.sym} -400 20 0 0 {name=p32 lab=sel[6]}
C {devices/ipin.sym} -400 40 0 0 {name=p33 lab=sel[5]}
C {devices/ipin.sym} -400 60 0 0 {name=p34 lab=sel[4]}
C {devices/ipin.sym} -400 80 0 0 {name=p35 lab=sel[3]}
C {devices/ipin.sym} -400 100 0 0 {name=p36 lab=sel[2]}
C {devices/ipin.sym} -400 120 0 0 {name=p37 lab=sel[1]}
C {devices/ipin.sym} -400 140 0 0 {name=p38 lab=sel[0]}
C {devices/ipin.sym} -400 160 0 0 {name=p39 lab=selb[31]}
C {devices/ipin.sym} -400 180 0 0 {name=p40 lab=selb[30]}
C {devices/ipin.sym} -400 200 0 0 {name=p41 lab=selb[29]}
C {devices/ipin.sym} -400 220 0 0 {name=p42 lab=selb[28]}
C {devices/ipin.sym} -400 240 0 0 {name=p43 lab=selb[27]}
C {devices/ipin.sym} -400 260 0 0 {name=p44 lab=selb[26]}
C {devices/ipin.sym} -400 280 0 0 {name=p45 lab=selb[25]}
C {devices/ipin.sym} -400 300 0 0 {name=p46 lab=selb[24]}
C {devices/ipin.sym} -400 320 0 0 {name=p47 lab=selb[23]}
C {devices/ipin.sym} -400 340 0 0 {name=p48 lab=selb[22]}
C {devices/ipin.sym} -400 360 0 0 {name=p49 lab=selb[21]}
C {devices/ipin.sym} -400 380 0 0 {name=p50 lab=selb[20]}
C {devices/ipin.sym} -400 400 0 0 {name=p51 lab=selb[19]}
C {devices/ipin.sym} -400 420 0 0 {name=p52 lab=selb[18]}
C {devices/ipin.sym} -400 440 0 0 {name=p53 lab=selb[17]}
C {devices/ipin.sym} -400 460 0 0 {name=p54 lab=selb[16]}
C {devices/ipin.sym} -400 480 0 0 {name=p55 lab=selb[15]}
C {devices/ipin.sym} -400 500 0 0 {name=p56 lab=selb[14]}
C {devices/ipin.sym} -400 520 0 0 {name=p57 lab=selb[13]}
C {devices/ipin.sym} -400 540 0 0 {name=p58 lab=selb[12]}
C {devices/ipin.sym} -400 560 0 0 {name=p59 lab=selb[11]}
C {devices/ipin.sym} -400 580 0 0 {name=p60 lab=selb[10]}
C {devices/ipin.sym} -400 600 0 0 {name=p61 lab=selb[9]}
C {devices/ipin.sym} -400 620 0 0 {name=p62 lab=selb[8]}
C {devices/ipin.sym} -400 640 0 0 {name=p63 lab=selb[7]}
C {devices/ipin.sym} -400 660 0 0 {name=p64 lab=selb[6]}
C {devices/ipin.sym} -400 680 0 0 {name=p65 lab=selb[5]}
C {devices/ipin.sym} -400 700 0 0 {name=p66 lab=selb[4]}
C {devices/ipin.sym} -400 720 0 0 {name=p67 lab=selb[3]}
C {devices/ipin.sym} -400 740 0 0 {name=p68 lab=selb[2]}
C {devices/ipin.sym} -400 760 0 0 {name=p69 lab=selb[1]}
C {devices/ipin.sym} -400 780 0 0 {name=p70 lab=selb[0]}
T {R1 string, every element made of the same 1 kOhm unit} -100 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -500 0 0 {name=RXA[109:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l1 lab=xa[108],xa[107],xa[106],xa[105],xa[104],xa[103],xa[102],xa[101],xa[100],xa[99],xa[98],xa[97],xa[96],xa[95],xa[94],xa[93],xa[92],xa[91],xa[90],xa[89],xa[88],xa[87],xa[86],xa[85],xa[84],xa[83],xa[82],xa[81],xa[80],xa[79],xa[78],xa[77],xa[76],xa[75],xa[74],xa[73],xa[72],xa[71],xa[70],xa[69],xa[68],xa[67],xa[66],xa[65],xa[64],xa[63],xa[62],xa[61],xa[60],xa[59],xa[58],xa[57],xa[56],xa[55],xa[54],xa[53],xa[52],xa[51],xa[50],xa[49],xa[48],xa[47],xa[46],xa[45],xa[44],xa[43],xa[42],xa[41],xa[40],xa[39],xa[38],xa[37],xa[36],xa[35],xa[34],xa[33],xa[32],xa[31],xa[30],xa[29],xa[28],xa[27],xa[26],xa[25],xa[24],xa[23],xa[22],xa[21],xa[20],xa[19],xa[18],xa[17],xa[16],xa[15],xa[14],xa[13],xa[12],xa[11],xa[10],xa[9],xa[8],xa[7],xa[6],xa[5],xa[4],xa[3],xa[2],xa[1],xa[0],outa}
C {lab_pin.sym} 0 -470 0 1 {name=l2 lab=a[0],xa[108],xa[107],xa[106],xa[105],xa[104],xa[103],xa[102],xa[101],xa[100],xa[99],xa[98],xa[97],xa[96],xa[95],xa[94],xa[93],xa[92],xa[91],xa[90],xa[89],xa[88],xa[87],xa[86],xa[85],xa[84],xa[83],xa[82],xa[81],xa[80],xa[79],xa[78],xa[77],xa[76],xa[75],xa[74],xa[73],xa[72],xa[71],xa[70],xa[69],xa[68],xa[67],xa[66],xa[65],xa[64],xa[63],xa[62],xa[61],xa[60],xa[59],xa[58],xa[57],xa[56],xa[55],xa[54],xa[53],xa[52],xa[51],xa[50],xa[49],xa[48],xa[47],xa[46],xa[45],xa[44],xa[43],xa[42],xa[41],xa[40],xa[39],xa[38],xa[37],xa[36],xa[35],xa[34],xa[33],xa[32],xa[31],xa[30],xa[29],xa[28],xa[27],xa[26],xa[25],xa[24],xa[23],xa[22],xa[21],xa[20],xa[19],xa[18],xa[17],xa[16],xa[15],xa[14],xa[13],xa[12],xa[11],xa[10],xa[9],xa[8],xa[7],xa[6],xa[5],xa[4],xa[3],xa[2],xa[1],xa[0]}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=VSS}
T {outer block, 110 units in series} 30 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 500 0 0 {name=RXB[109:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 1 {name=l4 lab=xb[108],xb[107],xb[106],xb[105],xb[104],xb[103],xb[102],xb[101],xb[100],xb[99],xb[98],xb[97],xb[96],xb[95],xb[94],xb[93],xb[92],xb[91],xb[90],xb[89],xb[88],xb[87],xb[86],xb[85],xb[84],xb[83],xb[82],xb[81],xb[80],xb[79],xb[78],xb[77],xb[76],xb[75],xb[74],xb[73],xb[72],xb[71],xb[70],xb[69],xb[68],xb[67],xb[66],xb[65],xb[64],xb[63],xb[62],xb[61],xb[60],xb[59],xb[58],xb[57],xb[56],xb[55],xb[54],xb[53],xb[52],xb[51],xb[50],xb[49],xb[48],xb[47],xb[46],xb[45],xb[44],xb[43],xb[42],xb[41],xb[40],xb[39],xb[38],xb[37],xb[36],xb[35],xb[34],xb[33],xb[32],xb[31],xb[30],xb[29],xb[28],xb[27],xb[26],xb[25],xb[24],xb[23],xb[22],xb[21],xb[20],xb[19],xb[18],xb[17],xb[16],xb[15],xb[14],xb[13],xb[12],xb[11],xb[10],xb[9],xb[8],xb[7],xb[6],xb[5],xb[4],xb[3],xb[2],xb[1],xb[0],outb}
C {lab_pin.sym} 0 530 0 1 {name=l5 lab=b[0],xb[108],xb[107],xb[106],xb[105],xb[104],xb[103],xb[102],xb[101],xb[100],xb[99],xb[98],xb[97],xb[96],xb[95],xb[94],xb[93],xb[92],xb[91],xb[90],xb[89],xb[88],xb[87],xb[86],xb[85],xb[84],xb[83],xb[82],xb[81],xb[80],xb[79],xb[78],xb[77],xb[76],xb[75],xb[74],xb[73],xb[72],xb[71],xb[70],xb[69],xb[68],xb[67],xb[66],xb[65],xb[64],xb[63],xb[62],xb[61],xb[60],xb[59],xb[58],xb[57],xb[56],xb[55],xb[54],xb[53],xb[52],xb[51],xb[50],xb[49],xb[48],xb[47],xb[46],xb[45],xb[44],xb[43],xb[42],xb[41],xb[40],xb[39],xb[38],xb[37],xb[36],xb[35],xb[34],xb[33],xb[32],xb[31],xb[30],xb[29],xb[28],xb[27],xb[26],xb[25],xb[24],xb[23],xb[22],xb[21],xb[20],xb[19],xb[18],xb[17],xb[16],xb[15],xb[14],xb[13],xb[12],xb[11],xb[10],xb[9],xb[8],xb[7],xb[6],xb[5],xb[4],xb[3],xb[2],xb[1],xb[0]}
C {lab_pin.sym} -20 500 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3300 0 0 0 {name=RM[11:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -30 0 1 {name=l7 lab=mid[10],mid[9],mid[8],mid[7],mid[6],mid[5],mid[4],mid[3],mid[2],mid[1],mid[0],a[31]}
C {lab_pin.sym} 3300 30 0 1 {name=l8 lab=b[31],mid[10],mid[9],mid[8],mid[7],mid[6],mid[5],mid[4],mid[3],mid[2],mid[1],mid[0]}
C {lab_pin.sym} 3280 0 0 0 {name=l9 lab=VSS}
T {middle block, 12 units in series} 3330 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -300 0 0 {name=RA0[5:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -330 0 1 {name=l10 lab=a[0]}
C {lab_pin.sym} 100 -270 0 1 {name=l11 lab=a[1]}
C {lab_pin.sym} 80 -300 0 0 {name=l12 lab=VSS}
T {tap segments, units in parallel, 6 to 10 per segment} 130 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 300 0 0 {name=RB0[5:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 1 {name=l13 lab=b[0]}
C {lab_pin.sym} 100 330 0 1 {name=l14 lab=b[1]}
C {lab_pin.sym} 80 300 0 0 {name=l15 lab=VSS}
T {6} 90 -250 0 0 0.2 0.2 {}
T {6} 90 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -300 0 0 {name=RA1[5:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l16 lab=a[1]}
C {lab_pin.sym} 200 -270 0 1 {name=l17 lab=a[2]}
C {lab_pin.sym} 180 -300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=RB1[5:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l19 lab=b[1]}
C {lab_pin.sym} 200 330 0 1 {name=l20 lab=b[2]}
C {lab_pin.sym} 180 300 0 0 {name=l21 lab=VSS}
T {6} 190 -250 0 0 0.2 0.2 {}
T {6} 190 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -300 0 0 {name=RA2[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 1 {name=l22 lab=a[2]}
C {lab_pin.sym} 300 -270 0 1 {name=l23 lab=a[3]}
C {lab_pin.sym} 280 -300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 300 0 0 {name=RB2[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l25 lab=b[2]}
C {lab_pin.sym} 300 330 0 1 {name=l26 lab=b[3]}
C {lab_pin.sym} 280 300 0 0 {name=l27 lab=VSS}
T {7} 290 -250 0 0 0.2 0.2 {}
T {7} 290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -300 0 0 {name=RA3[5:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 1 {name=l28 lab=a[3]}
C {lab_pin.sym} 400 -270 0 1 {name=l29 lab=a[4]}
C {lab_pin.sym} 380 -300 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 300 0 0 {name=RB3[5:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l31 lab=b[3]}
C {lab_pin.sym} 400 330 0 1 {name=l32 lab=b[4]}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=VSS}
T {6} 390 -250 0 0 0.2 0.2 {}
T {6} 390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 -300 0 0 {name=RA4[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -330 0 1 {name=l34 lab=a[4]}
C {lab_pin.sym} 500 -270 0 1 {name=l35 lab=a[5]}
C {lab_pin.sym} 480 -300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 300 0 0 {name=RB4[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 1 {name=l37 lab=b[4]}
C {lab_pin.sym} 500 330 0 1 {name=l38 lab=b[5]}
C {lab_pin.sym} 480 300 0 0 {name=l39 lab=VSS}
T {7} 490 -250 0 0 0.2 0.2 {}
T {7} 490 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -300 0 0 {name=RA5[5:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 1 {name=l40 lab=a[5]}
C {lab_pin.sym} 600 -270 0 1 {name=l41 lab=a[6]}
C {lab_pin.sym} 580 -300 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=RB5[5:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l43 lab=b[5]}
C {lab_pin.sym} 600 330 0 1 {name=l44 lab=b[6]}
C {lab_pin.sym} 580 300 0 0 {name=l45 lab=VSS}
T {6} 590 -250 0 0 0.2 0.2 {}
T {6} 590 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -300 0 0 {name=RA6[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 1 {name=l46 lab=a[6]}
C {lab_pin.sym} 700 -270 0 1 {name=l47 lab=a[7]}
C {lab_pin.sym} 680 -300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 300 0 0 {name=RB6[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 1 {name=l49 lab=b[6]}
C {lab_pin.sym} 700 330 0 1 {name=l50 lab=b[7]}
C {lab_pin.sym} 680 300 0 0 {name=l51 lab=VSS}
T {7} 690 -250 0 0 0.2 0.2 {}
T {7} 690 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -300 0 0 {name=RA7[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -330 0 1 {name=l52 lab=a[7]}
C {lab_pin.sym} 800 -270 0 1 {name=l53 lab=a[8]}
C {lab_pin.sym} 780 -300 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 300 0 0 {name=RB7[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 1 {name=l55 lab=b[7]}
C {lab_pin.sym} 800 330 0 1 {name=l56 lab=b[8]}
C {lab_pin.sym} 780 300 0 0 {name=l57 lab=VSS}
T {7} 790 -250 0 0 0.2 0.2 {}
T {7} 790 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -300 0 0 {name=RA8[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -330 0 1 {name=l58 lab=a[8]}
C {lab_pin.sym} 900 -270 0 1 {name=l59 lab=a[9]}
C {lab_pin.sym} 880 -300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 300 0 0 {name=RB8[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l61 lab=b[8]}
C {lab_pin.sym} 900 330 0 1 {name=l62 lab=b[9]}
C {lab_pin.sym} 880 300 0 0 {name=l63 lab=VSS}
T {7} 890 -250 0 0 0.2 0.2 {}
T {7} 890 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -300 0 0 {name=RA9[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l64 lab=a[9]}
C {lab_pin.sym} 1000 -270 0 1 {name=l65 lab=a[10]}
C {lab_pin.sym} 980 -300 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 300 0 0 {name=RB9[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 1 {name=l67 lab=b[9]}
C {lab_pin.sym} 1000 330 0 1 {name=l68 lab=b[10]}
C {lab_pin.sym} 980 300 0 0 {name=l69 lab=VSS}
T {7} 990 -250 0 0 0.2 0.2 {}
T {7} 990 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 -300 0 0 {name=RA10[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -330 0 1 {name=l70 lab=a[10]}
C {lab_pin.sym} 1100 -270 0 1 {name=l71 lab=a[11]}
C {lab_pin.sym} 1080 -300 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 300 0 0 {name=RB10[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 270 0 1 {name=l73 lab=b[10]}
C {lab_pin.sym} 1100 330 0 1 {name=l74 lab=b[11]}
C {lab_pin.sym} 1080 300 0 0 {name=l75 lab=VSS}
T {7} 1090 -250 0 0 0.2 0.2 {}
T {7} 1090 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -300 0 0 {name=RA11[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l76 lab=a[11]}
C {lab_pin.sym} 1200 -270 0 1 {name=l77 lab=a[12]}
C {lab_pin.sym} 1180 -300 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 300 0 0 {name=RB11[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 1 {name=l79 lab=b[11]}
C {lab_pin.sym} 1200 330 0 1 {name=l80 lab=b[12]}
C {lab_pin.sym} 1180 300 0 0 {name=l81 lab=VSS}
T {8} 1190 -250 0 0 0.2 0.2 {}
T {8} 1190 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 -300 0 0 {name=RA12[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -330 0 1 {name=l82 lab=a[12]}
C {lab_pin.sym} 1300 -270 0 1 {name=l83 lab=a[13]}
C {lab_pin.sym} 1280 -300 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 300 0 0 {name=RB12[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 270 0 1 {name=l85 lab=b[12]}
C {lab_pin.sym} 1300 330 0 1 {name=l86 lab=b[13]}
C {lab_pin.sym} 1280 300 0 0 {name=l87 lab=VSS}
T {7} 1290 -250 0 0 0.2 0.2 {}
T {7} 1290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -300 0 0 {name=RA13[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l88 lab=a[13]}
C {lab_pin.sym} 1400 -270 0 1 {name=l89 lab=a[14]}
C {lab_pin.sym} 1380 -300 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 300 0 0 {name=RB13[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 1 {name=l91 lab=b[13]}
C {lab_pin.sym} 1400 330 0 1 {name=l92 lab=b[14]}
C {lab_pin.sym} 1380 300 0 0 {name=l93 lab=VSS}
T {8} 1390 -250 0 0 0.2 0.2 {}
T {8} 1390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -300 0 0 {name=RA14[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -330 0 1 {name=l94 lab=a[14]}
C {lab_pin.sym} 1500 -270 0 1 {name=l95 lab=a[15]}
C {lab_pin.sym} 1480 -300 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 300 0 0 {name=RB14[6:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 270 0 1 {name=l97 lab=b[14]}
C {lab_pin.sym} 1500 330 0 1 {name=l98 lab=b[15]}
C {lab_pin.sym} 1480 300 0 0 {name=l99 lab=VSS}
T {7} 1490 -250 0 0 0.2 0.2 {}
T {7} 1490 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -300 0 0 {name=RA15[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l100 lab=a[15]}
C {lab_pin.sym} 1600 -270 0 1 {name=l101 lab=a[16]}
C {lab_pin.sym} 1580 -300 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 300 0 0 {name=RB15[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 1 {name=l103 lab=b[15]}
C {lab_pin.sym} 1600 330 0 1 {name=l104 lab=b[16]}
C {lab_pin.sym} 1580 300 0 0 {name=l105 lab=VSS}
T {8} 1590 -250 0 0 0.2 0.2 {}
T {8} 1590 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 -300 0 0 {name=RA16[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -330 0 1 {name=l106 lab=a[16]}
C {lab_pin.sym} 1700 -270 0 1 {name=l107 lab=a[17]}
C {lab_pin.sym} 1680 -300 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 300 0 0 {name=RB16[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 270 0 1 {name=l109 lab=b[16]}
C {lab_pin.sym} 1700 330 0 1 {name=l110 lab=b[17]}
C {lab_pin.sym} 1680 300 0 0 {name=l111 lab=VSS}
T {8} 1690 -250 0 0 0.2 0.2 {}
T {8} 1690 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -300 0 0 {name=RA17[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l112 lab=a[17]}
C {lab_pin.sym} 1800 -270 0 1 {name=l113 lab=a[18]}
C {lab_pin.sym} 1780 -300 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 300 0 0 {name=RB17[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 270 0 1 {name=l115 lab=b[17]}
C {lab_pin.sym} 1800 330 0 1 {name=l116 lab=b[18]}
C {lab_pin.sym} 1780 300 0 0 {name=l117 lab=VSS}
T {8} 1790 -250 0 0 0.2 0.2 {}
T {8} 1790 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -300 0 0 {name=RA18[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -330 0 1 {name=l118 lab=a[18]}
C {lab_pin.sym} 1900 -270 0 1 {name=l119 lab=a[19]}
C {lab_pin.sym} 1880 -300 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 300 0 0 {name=RB18[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 270 0 1 {name=l121 lab=b[18]}
C {lab_pin.sym} 1900 330 0 1 {name=l122 lab=b[19]}
C {lab_pin.sym} 1880 300 0 0 {name=l123 lab=VSS}
T {9} 1890 -250 0 0 0.2 0.2 {}
T {9} 1890 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -300 0 0 {name=RA19[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -330 0 1 {name=l124 lab=a[19]}
C {lab_pin.sym} 2000 -270 0 1 {name=l125 lab=a[20]}
C {lab_pin.sym} 1980 -300 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 300 0 0 {name=RB19[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 1 {name=l127 lab=b[19]}
C {lab_pin.sym} 2000 330 0 1 {name=l128 lab=b[20]}
C {lab_pin.sym} 1980 300 0 0 {name=l129 lab=VSS}
T {8} 1990 -250 0 0 0.2 0.2 {}
T {8} 1990 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -300 0 0 {name=RA20[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -330 0 1 {name=l130 lab=a[20]}
C {lab_pin.sym} 2100 -270 0 1 {name=l131 lab=a[21]}
C {lab_pin.sym} 2080 -300 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 300 0 0 {name=RB20[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 270 0 1 {name=l133 lab=b[20]}
C {lab_pin.sym} 2100 330 0 1 {name=l134 lab=b[21]}
C {lab_pin.sym} 2080 300 0 0 {name=l135 lab=VSS}
T {9} 2090 -250 0 0 0.2 0.2 {}
T {9} 2090 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 -300 0 0 {name=RA21[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -330 0 1 {name=l136 lab=a[21]}
C {lab_pin.sym} 2200 -270 0 1 {name=l137 lab=a[22]}
C {lab_pin.sym} 2180 -300 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 300 0 0 {name=RB21[7:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 270 0 1 {name=l139 lab=b[21]}
C {lab_pin.sym} 2200 330 0 1 {name=l140 lab=b[22]}
C {lab_pin.sym} 2180 300 0 0 {name=l141 lab=VSS}
T {8} 2190 -250 0 0 0.2 0.2 {}
T {8} 2190 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 -300 0 0 {name=RA22[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -330 0 1 {name=l142 lab=a[22]}
C {lab_pin.sym} 2300 -270 0 1 {name=l143 lab=a[23]}
C {lab_pin.sym} 2280 -300 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 300 0 0 {name=RB22[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 270 0 1 {name=l145 lab=b[22]}
C {lab_pin.sym} 2300 330 0 1 {name=l146 lab=b[23]}
C {lab_pin.sym} 2280 300 0 0 {name=l147 lab=VSS}
T {9} 2290 -250 0 0 0.2 0.2 {}
T {9} 2290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 -300 0 0 {name=RA23[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -330 0 1 {name=l148 lab=a[23]}
C {lab_pin.sym} 2400 -270 0 1 {name=l149 lab=a[24]}
C {lab_pin.sym} 2380 -300 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 300 0 0 {name=RB23[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 1 {name=l151 lab=b[23]}
C {lab_pin.sym} 2400 330 0 1 {name=l152 lab=b[24]}
C {lab_pin.sym} 2380 300 0 0 {name=l153 lab=VSS}
T {9} 2390 -250 0 0 0.2 0.2 {}
T {9} 2390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 -300 0 0 {name=RA24[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -330 0 1 {name=l154 lab=a[24]}
C {lab_pin.sym} 2500 -270 0 1 {name=l155 lab=a[25]}
C {lab_pin.sym} 2480 -300 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 300 0 0 {name=RB24[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 270 0 1 {name=l157 lab=b[24]}
C {lab_pin.sym} 2500 330 0 1 {name=l158 lab=b[25]}
C {lab_pin.sym} 2480 300 0 0 {name=l159 lab=VSS}
T {9} 2490 -250 0 0 0.2 0.2 {}
T {9} 2490 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2600 -300 0 0 {name=RA25[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -330 0 1 {name=l160 lab=a[25]}
C {lab_pin.sym} 2600 -270 0 1 {name=l161 lab=a[26]}
C {lab_pin.sym} 2580 -300 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2600 300 0 0 {name=RB25[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 270 0 1 {name=l163 lab=b[25]}
C {lab_pin.sym} 2600 330 0 1 {name=l164 lab=b[26]}
C {lab_pin.sym} 2580 300 0 0 {name=l165 lab=VSS}
T {9} 2590 -250 0 0 0.2 0.2 {}
T {9} 2590 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 -300 0 0 {name=RA26[9:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -330 0 1 {name=l166 lab=a[26]}
C {lab_pin.sym} 2700 -270 0 1 {name=l167 lab=a[27]}
C {lab_pin.sym} 2680 -300 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 300 0 0 {name=RB26[9:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 270 0 1 {name=l169 lab=b[26]}
C {lab_pin.sym} 2700 330 0 1 {name=l170 lab=b[27]}
C {lab_pin.sym} 2680 300 0 0 {name=l171 lab=VSS}
T {10} 2690 -250 0 0 0.2 0.2 {}
T {10} 2690 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -300 0 0 {name=RA27[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -330 0 1 {name=l172 lab=a[27]}
C {lab_pin.sym} 2800 -270 0 1 {name=l173 lab=a[28]}
C {lab_pin.sym} 2780 -300 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 300 0 0 {name=RB27[8:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 270 0 1 {name=l175 lab=b[27]}
C {lab_pin.sym} 2800 330 0 1 {name=l176 lab=b[28]}
C {lab_pin.sym} 2780 300 0 0 {name=l177 lab=VSS}
T {9} 2790 -250 0 0 0.2 0.2 {}
T {9} 2790 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 -300 0 0 {name=RA28[9:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -330 0 1 {name=l178 lab=a[28]}
C {lab_pin.sym} 2900 -270 0 1 {name=l179 lab=a[29]}
C {lab_pin.sym} 2880 -300 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 300 0 0 {name=RB28[9:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 270 0 1 {name=l181 lab=b[28]}
C {lab_pin.sym} 2900 330 0 1 {name=l182 lab=b[29]}
C {lab_pin.sym} 2880 300 0 0 {name=l183 lab=VSS}
T {10} 2890 -250 0 0 0.2 0.2 {}
T {10} 2890 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 -300 0 0 {name=RA29[9:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -330 0 1 {name=l184 lab=a[29]}
C {lab_pin.sym} 3000 -270 0 1 {name=l185 lab=a[30]}
C {lab_pin.sym} 2980 -300 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 300 0 0 {name=RB29[9:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 270 0 1 {name=l187 lab=b[29]}
C {lab_pin.sym} 3000 330 0 1 {name=l188 lab=b[30]}
C {lab_pin.sym} 2980 300 0 0 {name=l189 lab=VSS}
T {10} 2990 -250 0 0 0.2 0.2 {}
T {10} 2990 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3100 -300 0 0 {name=RA30[9:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3100 -330 0 1 {name=l190 lab=a[30]}
C {lab_pin.sym} 3100 -270 0 1 {name=l191 lab=a[31]}
C {lab_pin.sym} 3080 -300 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3100 300 0 0 {name=RB30[9:0] L=3.135 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3100 270 0 1 {name=l193 lab=b[30]}
C {lab_pin.sym} 3100 330 0 1 {name=l194 lab=b[31]}
C {lab_pin.sym} 3080 300 0 0 {name=l195 lab=VSS}
T {10} 3090 -250 0 0 0.2 0.2 {}
T {10} 3090 350 0 0 0.2 0.2 {}
T {Tap gates, no signal current} -100 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MNA[31:0] L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l196 lab=a[31:0]}
C {lab_pin.sym} -20 -50 0 0 {name=l197 lab=sel[31:0]}
C {lab_pin.sym} 20 -20 0 1 {name=l198 lab=tapa}
C {lab_pin.sym} 20 -50 0 1 {name=l199 lab=VSS}
T {NMOS half alone 1.4 kOhm at ss_cold passing 0.6 V} 70 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MPA[31:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l200 lab=tapa}
C {lab_pin.sym} 580 -50 0 0 {name=l201 lab=selb[31:0]}
C {lab_pin.sym} 620 -20 0 1 {name=l202 lab=a[31:0]}
C {lab_pin.sym} 620 -50 0 1 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNB[31:0] L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l204 lab=b[31:0]}
C {lab_pin.sym} -20 100 0 0 {name=l205 lab=sel[31:0]}
C {lab_pin.sym} 20 130 0 1 {name=l206 lab=tapb}
C {lab_pin.sym} 20 100 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPB[31:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l208 lab=tapb}
C {lab_pin.sym} 580 100 0 0 {name=l209 lab=selb[31:0]}
C {lab_pin.sym} 620 130 0 1 {name=l210 lab=b[31:0]}
C {lab_pin.sym} 620 100 0 1 {name=l211 lab=VDD}
C {devices/capa.sym} 2000 850 0 0 {name=CW1 value=20f lvs_ignore=open}
C {lab_pin.sym} 2000 820 0 1 {name=l227 lab=outa}
C {lab_pin.sym} 2000 880 0 1 {name=l228 lab=VSS}
T {wire} 2020 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 850 0 0 {name=CW2 value=20f lvs_ignore=open}
C {lab_pin.sym} 2150 820 0 1 {name=l229 lab=outb}
C {lab_pin.sym} 2150 880 0 1 {name=l230 lab=VSS}
T {wire} 2170 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 850 0 0 {name=CW3 value=20f lvs_ignore=open}
C {lab_pin.sym} 2300 820 0 1 {name=l231 lab=tapa}
C {lab_pin.sym} 2300 880 0 1 {name=l232 lab=VSS}
T {wire} 2320 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2450 850 0 0 {name=CW4 value=20f lvs_ignore=open}
C {lab_pin.sym} 2450 820 0 1 {name=l233 lab=tapb}
C {lab_pin.sym} 2450 880 0 1 {name=l234 lab=VSS}
T {wire} 2470 840 0 0 0.2 0.2 {}
