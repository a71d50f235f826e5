# High-frequency path (hfp)

proc draw_hfp {bus ports} {
    block_begin hfp 24
    set y -1.5

    # Supply-side PMOS: bias mirror, Gm1 tail, power-down switches
    row_begin $y
    fet XMPR  pfet_01v8 10 2 2 ibias ibias VDD VDD
    fet XMPS  pfet_01v8 10 2 2 ab_n ibias VDD VDD
    fet XMPS2 pfet_01v8 10 2 2 ref2 ibias VDD VDD
    fet XMPT  pfet_01v8 20 2 4 tail1 ibias VDD VDD
    fet XMPH  pfet_01v8 10 1 4 vdd_gated enb VDD VDD
    fet XMPU  pfet_01v8 1 0.15 1 ibias en VDD VDD
    set y [row_end]

    # Gm1 pair, common centroid: pairs of 7.5 um fingers in ABBA order, a tied dummy at each end
    row_begin $y
    pair XMP1 pfet_01v8_lvt 7.5 3 y1 inp x1 inn tail1
    set y [row_end]

    # Second stage load and class-AB output, PMOS on the gated supply
    row_begin $y
    fet XMP2D pfet_01v8_lvt 10 1 1 mirror2 mirror2 vdd_gated vdd_gated
    fet XMP2M pfet_01v8_lvt 10 1 1 gate_p mirror2 vdd_gated vdd_gated
    fet XMPB1 pfet_01v8_lvt 15 0.5 1 stack_p stack_p vdd_gated vdd_gated
    fet XMPB2 pfet_01v8_lvt 15 0.5 1 ab_p ab_p stack_p vdd_gated
    fet XMPAB pfet_01v8_lvt 15 0.5 1 gate_n ab_p gate_p vdd_gated
    fet XMPO  pfet_01v8_lvt 9 0.5 5 out gate_p vdd_gated vdd_gated
    set y [row_end]

    # NMOS: Gm1 load, Gm2 pair and tail, class-AB bias, output, power-down switches
    row_begin $y
    fet XMNR  nfet_01v8 6 4 1 ref2 ref2 VSS VSS
    fet XMN1A nfet_01v8 12 4 1 x1 x1 VSS VSS
    fet XMN1B nfet_01v8 12 4 1 y1 x1 VSS VSS
    fet XMN2A nfet_01v8_lvt 10 1 2 mirror2 y1 tail2 VSS
    fet XMN2B nfet_01v8_lvt 10 1 2 gate_n ref2 tail2 VSS
    fet XMN2T nfet_01v8_lvt 5 0.5 4 tail2 bias_n VSS VSS
    fet XMNS  nfet_01v8_lvt 5 0.5 1 ab_p bias_n VSS VSS
    fet XMNAB nfet_01v8_lvt 5 0.5 1 gate_p ab_n gate_n VSS
    fet XMNB2 nfet_01v8_lvt 5 0.5 1 ab_n ab_n bias_n VSS
    fet XMNB1 nfet_01v8_lvt 5 0.5 1 bias_n bias_n VSS VSS
    fet XMNO  nfet_01v8_lvt 5 0.5 3 out gate_n VSS VSS
    fet XMND1 nfet_01v8 1 0.15 1 bias_n enb VSS VSS
    fet XMND2 nfet_01v8 1 0.15 1 x1 enb VSS VSS
    fet XMND3 nfet_01v8 1 0.15 1 y1 enb VSS VSS
    fet XMND4 nfet_01v8 1 0.15 1 gate_n enb VSS VSS
    fet XMND5 nfet_01v8 2 0.15 1 out enb VSS VSS
    set y [row_end]

    # Miller capacitors: C1 as 14 units of 30 x 30, C2A and C2B side by side
    row_begin $y
    mim XC1  30 30 7 2 y1 out
    mim XC2A 22 22 1 1 gate_p out
    mim XC2B 22 22 1 1 gate_n out
    set y [row_end]

    block_end $ports $bus
    return $y
}
