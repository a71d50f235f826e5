# Low-frequency path (lfp)

proc draw_lfp {bus ports} {
    block_begin lfp 40
    set y -1.5

    # Bias mirror from ibias, tails of Gm4, Gm5, Gm6 and the common-mode loops
    row_begin $y
    fet XMPB  pfet_01v8 10 1 2 ibias ibias VDD VDD
    fet XMPD1 pfet_01v8 1 0.15 1 ibias en VDD VDD
    fet XMT4  pfet_01v8 10 1 12 s4 ibias VDD VDD
    fet XMT5  pfet_01v8 6 1 8 s5 ibias VDD VDD
    fet XMT6A pfet_01v8 8 1 1 s6a ibias VDD VDD
    fet XMT6B pfet_01v8 8 1 1 s6b ibias VDD VDD
    fet XMTC4 pfet_01v8 8 1 2 sc4 ibias VDD VDD
    fet XMTC5 pfet_01v8 8 1 1 sc5 ibias VDD VDD
    fet XMTR  pfet_01v8 8 1 1 vrefi ibias VDD VDD
    set y [row_end]

    # Gm4 pair, common centroid: pairs of 5 um fingers in ABBA order, a tied dummy at each end
    row_begin $y
    pair XM4 pfet_01v8_lvt 5 2 o4n g4p o4p g4n s4

    # Gm4 output common-mode sense
    fet XMSA pfet_01v8_lvt 8 1 1 VSS o4p sc4 sc4
    fet XMSB pfet_01v8_lvt 8 1 1 VSS o4n sc4 sc4
    fet XMSR pfet_01v8_lvt 16 1 1 vcm4 vrefo sc4 sc4
    set y [row_end]

    # Gm4 loads: units of two 40 um fingers in ABBA order between dummies
    row_begin $y
    fet XMKD0 nfet_01v8_lvt 40 8 1 VSS VSS VSS VSS
    foreach side {A B B A A B B A} index {0 0 1 1 2 2 3 3} {
        if {$side eq "A"} {
            fet XMKA$index nfet_01v8_lvt 40 8 2 o4n vcm4 ra VSS
        } else {
            fet XMKB$index nfet_01v8_lvt 40 8 2 o4p vcm4 rb VSS
        }
    }
    fet XMKD1 nfet_01v8_lvt 40 8 1 VSS VSS VSS VSS
    fet XMND4 nfet_01v8_lvt 40 8 1 vcm4 vcm4 nd4 VSS
    set y [row_end]

    # Resistors: Gm4 degeneration pair between dummies, common-mode references, Gm6 degeneration
    row_begin $y
    resistors XRL 10.5 {{VSS VSS 1} {VSS ra 2} {VSS rb 2} {VSS VSS 1}} VSS
    resistors XRND4 21 {{VSS nd4 8}} VSS
    resistors XRR 24 {{vrefo s4 22} {VSS vrefo 28}} VSS
    resistors XRR2 21 {{VSS vrefi 10}} VSS
    resistors XR6 25 {{s6b s6a 30}} VSS
    set y [row_end]

    # NMOS: input chopper and its dummies, output chopper halves, Gm5 loads and bias, Gm6 mirror, resets,
    # power-down switches
    row_begin $y
    fet XMC1N0 nfet_01v8 3 0.15 1 inp ph1 g4p VSS
    fet XMC1N1 nfet_01v8 3 0.15 1 inn ph1 g4n VSS
    fet XMC1N2 nfet_01v8 3 0.15 1 inp ph2 g4n VSS
    fet XMC1N3 nfet_01v8 3 0.15 1 inn ph2 g4p VSS
    fet XMC1D0 nfet_01v8 2 0.15 1 inp ph1b inp VSS
    fet XMC1D1 nfet_01v8 2 0.15 1 inn ph1b inn VSS
    fet XMC1D2 nfet_01v8 2 0.15 1 inp ph2b inp VSS
    fet XMC1D3 nfet_01v8 2 0.15 1 inn ph2b inn VSS
    fet XMC2N0 nfet_01v8 1 0.15 1 o4p ph1 vgp VSS
    fet XMC2N1 nfet_01v8 1 0.15 1 o4n ph1 vgn VSS
    fet XMC2N2 nfet_01v8 1 0.15 1 o4p ph2 vgn VSS
    fet XMC2N3 nfet_01v8 1 0.15 1 o4n ph2 vgp VSS
    fet XML5A nfet_01v8 16 16 2 intn vcm5 VSS VSS
    fet XML5B nfet_01v8 16 16 2 intp vcm5 VSS VSS
    fet XMND5 nfet_01v8 5.33 16 1 vcm5 vcm5 VSS VSS
    fet XM6D  nfet_01v8 2 4 1 d6 d6 VSS VSS
    fet XM6M  nfet_01v8 2 4 1 x1 d6 VSS VSS
    fet XMRIN nfet_01v8_lvt 2 0.15 1 intp lfp_rst intn VSS
    fet XMRVN nfet_01v8_lvt 2 0.15 1 vgp lfp_rst vgn VSS
    fet XMPD2 nfet_01v8 1 0.15 1 vcm4 enb VSS VSS
    fet XMPD4 nfet_01v8 1 0.15 1 vcm5 enb VSS VSS
    fet XMPD5 nfet_01v8 1 0.15 1 d6 enb VSS VSS
    set y [row_end]

    # Gm5 pair, common centroid: pairs of 20 um fingers in ABBA order, a tied dummy at each end
    row_begin $y
    pair XM5 pfet_01v8_lvt 20 4 intn vgp intp vgn s5
    set y [row_end]

    # PMOS: output chopper halves, integrator common mode, Gm6 pair, resets
    row_begin $y
    fet XMC2P0 pfet_01v8 1 0.15 1 o4p ph1b vgp VDD
    fet XMC2P1 pfet_01v8 1 0.15 1 o4n ph1b vgn VDD
    fet XMC2P2 pfet_01v8 1 0.15 1 o4p ph2b vgn VDD
    fet XMC2P3 pfet_01v8 1 0.15 1 o4n ph2b vgp VDD
    fet XMIA pfet_01v8_lvt 8 1 1 VSS intp sc5 sc5
    fet XMIB pfet_01v8_lvt 8 1 1 VSS intn sc5 sc5
    fet XMIR pfet_01v8_lvt 16 1 1 vcm5 vrefi sc5 sc5
    fet XM6A pfet_01v8_lvt 4 2 1 d6 intp s6a s6a
    fet XM6B pfet_01v8_lvt 4 2 1 x1 intn s6b s6b
    fet XMRIP pfet_01v8_lvt 2 0.35 1 intp rstb intn VDD
    fet XMRVP pfet_01v8_lvt 2 0.35 1 vgp rstb vgn VDD
    inverter xinv lfp_rst rstb VDD VSS
    set y [row_end]

    # Integrator capacitors C3A and C3B, each 12 units of 28.87 um (10,000 um^2)
    row_begin $y
    mim XC3A 28.87 28.87 4 3 intn vgp
    mim XC3B 28.87 28.87 4 3 intp vgn
    set y [row_end]

    block_end $ports $bus
    return $y
}
