# Ripple-reduction loop (rrl)

proc draw_rrl {bus ports} {
    block_begin rrl 44
    set y -1.5

    # PMOS: bias, degenerated current-buffer loads, Gm7 loads, chopper CH3 and reset halves
    row_begin $y
    fet XMPB  pfet_01v8 10 1 2 ibias ibias VDD VDD
    fet XMPD1 pfet_01v8 1 0.15 1 ibias en VDD VDD
    fet XMTV  pfet_01v8 4 1 1 vcg ibias VDD VDD
    fet XMTK  pfet_01v8 4 1 1 vk ibias VDD VDD
    fet XMQA  pfet_01v8_lvt 8 2 1 bp pld qa VDD
    fet XMPD  pfet_01v8_lvt 8 2 1 pld pld qd VDD
    fet XMQB  pfet_01v8_lvt 8 2 1 bn pld qb VDD
    fet XMPD3 pfet_01v8 1 0.15 1 pld en VDD VDD
    fet XML7A pfet_01v8_lvt 2 2 1 c7n pl7 VDD VDD
    fet XML7B pfet_01v8_lvt 2 2 1 c7p pl7 VDD VDD
    fet XMPL7 pfet_01v8_lvt 2 2 1 pl7 pl7 VDD VDD
    fet XMPD4 pfet_01v8 1 0.15 1 pl7 en VDD VDD
    fet XMC3P0 pfet_01v8 1 0.15 1 bp ph1b vp VDD
    fet XMC3P1 pfet_01v8 1 0.15 1 bn ph1b vn VDD
    fet XMC3P2 pfet_01v8 1 0.15 1 bp ph2b vn VDD
    fet XMC3P3 pfet_01v8 1 0.15 1 bn ph2b vp VDD
    fet XMRP1 pfet_01v8 1 0.15 1 c7p rstb c7n VDD
    fet XMRP2 pfet_01v8 1 0.15 1 vp rstb vn VDD
    inverter xinv rrl_rst rstb VDD VSS
    set y [row_end]

    # NMOS: bias chain, current buffer with its sink bias, chopper CH3 and resets
    row_begin $y
    fet XMV1  nfet_01v8 16 1 1 vcg vcg vm VSS
    fet XMV2  nfet_01v8 16 1 1 vm vm VSS VSS
    fet XMPD2 nfet_01v8 1 0.15 1 vm enb VSS VSS
    fet XMGA  nfet_01v8 16 1 1 bp vcg ap VSS
    fet XMGB  nfet_01v8 16 1 1 bn vcg an VSS
    fet XMKA  nfet_01v8 8 2 1 ap vk ka VSS
    fet XMKD  nfet_01v8 8 2 1 vk vk kd VSS
    fet XMKB  nfet_01v8 8 2 1 an vk kb VSS
    fet XMPD5 nfet_01v8 1 0.15 1 vk enb VSS VSS
    fet XMC3N0 nfet_01v8 1 0.15 1 bp ph1 vp VSS
    fet XMC3N1 nfet_01v8 1 0.15 1 bn ph1 vn VSS
    fet XMC3N2 nfet_01v8 1 0.15 1 bp ph2 vn VSS
    fet XMC3N3 nfet_01v8 1 0.15 1 bn ph2 vp VSS
    fet XMRN1 nfet_01v8 1 0.15 1 c7p rrl_rst c7n VSS
    fet XMRN2 nfet_01v8 1 0.15 1 vp rrl_rst vn VSS
    set y [row_end]

    # NMOS: Gm7 with its replica, output followers, Gm8 pair and tails
    row_begin $y
    fet XMSA  nfet_01v8 1 2 1 VDD vp tc VSS
    fet XMSB  nfet_01v8 1 2 1 VDD vn tc VSS
    fet XMSR  nfet_01v8 2 2 1 pld vcg tc VSS
    fet XMTC  nfet_01v8 32 1 1 tc vm VSS VSS
    fet XM7A  nfet_01v8 2 2 1 c7n vp t7 VSS
    fet XM7B  nfet_01v8 2 2 1 c7p vn t7 VSS
    fet XMT7  nfet_01v8 32 1 1 t7 vm VSS VSS
    fet XMOA  nfet_01v8 1 2 1 VDD c7p to VSS
    fet XMOB  nfet_01v8 1 2 1 VDD c7n to VSS
    fet XMOR  nfet_01v8 2 2 1 pl7 vcg to VSS
    fet XMTO  nfet_01v8 32 1 1 to vm VSS VSS
    fet XM8A  nfet_01v8 8 8 2 o4p hp s8a VSS
    fet XM8B  nfet_01v8 8 8 2 o4n hn s8b VSS
    fet XMT8  nfet_01v8 24 1 1 t8 vm VSS VSS
    set y [row_end]

    # Sample-and-hold transmission gates and their resets, side A then side B
    row_begin $y
    fet XMSTAN nfet_01v8 1 0.15 1 c7p ph1 sp VSS
    fet XMSTAP pfet_01v8 1 0.15 1 sp ph1b c7p VDD
    fet XMSHAN nfet_01v8 1 0.15 1 sp ph2 hp VSS
    fet XMSHAP pfet_01v8 1 0.15 1 hp ph2b sp VDD
    fet XMSRAN nfet_01v8 1 0.15 1 c7p rrl_rst hp VSS
    fet XMSRAP pfet_01v8 1 0.15 1 hp rstb c7p VDD
    fet XMSTBN nfet_01v8 1 0.15 1 c7n ph1 sn VSS
    fet XMSTBP pfet_01v8 1 0.15 1 sn ph1b c7n VDD
    fet XMSHBN nfet_01v8 1 0.15 1 sn ph2 hn VSS
    fet XMSHBP pfet_01v8 1 0.15 1 hn ph2b sn VDD
    fet XMSRBN nfet_01v8 1 0.15 1 c7n rrl_rst hn VSS
    fet XMSRBP pfet_01v8 1 0.15 1 hn rstb c7n VDD
    set y [row_end]

    # Resistors: Gm8 degeneration pair, buffer load and sink degeneration groups with their
    # replica in the middle, each between dummies
    row_begin $y
    resistors XR8 25 {{VSS VSS 1} {t8 s8a 12} {t8 s8b 12} {VSS VSS 1}} VSS
    resistors XRQ 25 {{VSS VSS 1} {VDD qa 4} {VDD qd 4} {VDD qb 4} {VSS VSS 1}} VSS
    resistors XRK 21.5 {{VSS VSS 1} {VSS ka 10} {VSS kd 10} {VSS kb 10} {VSS VSS 1}} VSS
    set y [row_end]

    # Coupling capacitors Cc as units of 22.5 um in ABBA order, integrating capacitors C5
    row_begin $y
    mim XCCA0 22.5 22.5 1 2 intp ap
    mim XCCB0 22.5 22.5 1 2 intn an
    mim XCCB1 22.5 22.5 1 2 intn an
    mim XCCA1 22.5 22.5 1 2 intp ap
    mim XC5A 27 27 1 1 c7n vp
    mim XC5B 27 27 1 1 c7p vn
    set y [row_end]

    # Sample capacitors as units of 16 um in ABBA order, hold capacitors
    row_begin $y
    mim XCSA0 16 16 1 2 sp VSS
    mim XCSB0 16 16 1 2 sn VSS
    mim XCSB1 16 16 1 2 sn VSS
    mim XCSA1 16 16 1 2 sp VSS
    mim XCHA 22 22 1 1 hp VSS
    mim XCHB 22 22 1 1 hn VSS
    set y [row_end]

    block_end $ports $bus
    return $y
}
