* ============================================================================
* rx_amp.sp  Two-stage shunt-peaked receive amplifier
* ============================================================================

* ----------------------------------------------------------------------------
* Code inverter
* ----------------------------------------------------------------------------
.subckt rx_amp_inv a y vdd vss
Np       y      a      vdd    vdd  pmos_lvt  l=21n nfin=2        asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ static level, 5 gates of load
Nn       y      a      vss    vss  nmos_lvt  l=21n nfin=2        asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ static level
.ends rx_amp_inv

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
.subckt rx_amp inp inn pk0 pk1 pk2 pk3 vbn outp outn vdd vss

* code decode
Xinv0    pk0    pkb0   vdd    vss  rx_amp_inv
Xinv1    pk1    pkb1   vdd    vss  rx_amp_inv
Xinv2    pk2    pkb2   vdd    vss  rx_amp_inv
Xinv3    pk3    pkb3   vdd    vss  rx_amp_inv

* tail bit gates
Npass0   tg0    pk0    vbn    vss  nmos_lvt  l=21n nfin=2        asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ static, passes vbn near 0.3 V
Noff0    tg0    pkb0   vss    vss  nmos_lvt  l=21n nfin=1        asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static, grounds an idle bit
Npass1   tg1    pk1    vbn    vss  nmos_lvt  l=21n nfin=2        asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ static, passes vbn near 0.3 V
Noff1    tg1    pkb1   vss    vss  nmos_lvt  l=21n nfin=1        asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static, grounds an idle bit
Npass2   tg2    pk2    vbn    vss  nmos_lvt  l=21n nfin=2        asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ static, passes vbn near 0.3 V
Noff2    tg2    pkb2   vss    vss  nmos_lvt  l=21n nfin=1        asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static, grounds an idle bit
Npass3   tg3    pk3    vbn    vss  nmos_lvt  l=21n nfin=2        asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ static, passes vbn near 0.3 V
Noff3    tg3    pkb3   vss    vss  nmos_lvt  l=21n nfin=1        asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static, grounds an idle bit

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------
* Each output carries two slicers with 48-fin input devices, so both stages
* run at twice the current and half the load impedance that an 8-fin slicer
* needed, and the segment switches hold C_p/C_L near 0.4 at code 6.

* input pair
Nin1p    midn   inp    tail1  vss  nmos_slvt l=21n nfin=6 nf=12  asej=6.415e-14 adej=6.415e-14 psej=2736n pdej=2736n  $ slvt for tail headroom at 0.43 V in, gm/ID 21 to 13
Nin1n    midp   inn    tail1  vss  nmos_slvt l=21n nfin=6 nf=12  asej=6.415e-14 adej=6.415e-14 psej=2736n pdej=2736n  $ matched half

* tail
* The tail grows faster than the load conductance and I*R_L rises by about
* 60% from code 0 to 15. This offsets the fall of gm/ID with current and
* holds the gain within about 2 dB over the codes.
Ntl1     tail1  vbn    vss    vss  nmos_lvt  l=21n nfin=11 nf=12 asej=1.176e-13 adej=1.176e-13 psej=4356n pdej=4356n  $ 320 uA at code 0, mirror density
Ntl1_0   tail1  tg0    vss    vss  nmos_lvt  l=21n nfin=9 nf=2   asej=1.604e-14 adej=1.604e-14 psej=618n pdej=618n  $ bit 0
Ntl1_1   tail1  tg1    vss    vss  nmos_lvt  l=21n nfin=6 nf=6   asej=3.208e-14 adej=3.208e-14 psej=1368n pdej=1368n  $ bit 1
Ntl1_2   tail1  tg2    vss    vss  nmos_lvt  l=21n nfin=11 nf=6  asej=5.881e-14 adej=5.881e-14 psej=2178n pdej=2178n  $ bit 2
Ntl1_3   tail1  tg3    vss    vss  nmos_lvt  l=21n nfin=11 nf=12 asej=1.176e-13 adej=1.176e-13 psej=4356n pdej=4356n  $ bit 3

* load, p side
* Each segment switch sits at the tap with its resistor toward vdd, so the
* switch capacitance is C_p at the R_L-L_p node. L_p runs from the tap down
* to the output. The switches are small slvt devices because their junctions
* add to C_p. Their on-resistance is about a fifth of each segment and does
* not follow kr.
Rld1p    vdd    tap1p  {627.5*kr}                                                                          $ R_L at code 0, R_L*C_L 3.8 ps at code 6
Rsg1p0   vdd    sg1p0  {10075*kr}
Nsg1p0   tap1p  pkb0   sg1p0  vdd  pmos_slvt l=21n nfin=5        asej=4.455e-15 adej=4.455e-15 psej=201n pdej=201n  $ bit 0 switch, share of C_p
Rsg1p1   vdd    sg1p1  {4675*kr}
Nsg1p1   tap1p  pkb1   sg1p1  vdd  pmos_slvt l=21n nfin=7        asej=6.237e-15 adej=6.237e-15 psej=255n pdej=255n  $ bit 1 switch, share of C_p
Rsg1p2   vdd    sg1p2  {2340*kr}
Nsg1p2   tap1p  pkb2   sg1p2  vdd  pmos_slvt l=21n nfin=7 nf=2   asej=1.247e-14 adej=1.247e-14 psej=510n pdej=510n  $ bit 2 switch, share of C_p
Rsg1p3   vdd    sg1p3  {1170*kr}
Nsg1p3   tap1p  pkb3   sg1p3  vdd  pmos_slvt l=21n nfin=14 nf=2  asej=2.495e-14 adej=2.495e-14 psej=888n pdej=888n  $ bit 3 switch, share of C_p
Lpk1p    tap1p  lr1p   {0.69n*kl}                                                                          $ m near 0.38 at code 6
Rpk1ps   lr1p   midp   {6.3*0.69*kr}

* load, n side
Rld1n    vdd    tap1n  {627.5*kr}                                                                          $ R_L at code 0, R_L*C_L 3.8 ps at code 6
Rsg1n0   vdd    sg1n0  {10075*kr}
Nsg1n0   tap1n  pkb0   sg1n0  vdd  pmos_slvt l=21n nfin=5        asej=4.455e-15 adej=4.455e-15 psej=201n pdej=201n  $ bit 0 switch, share of C_p
Rsg1n1   vdd    sg1n1  {4675*kr}
Nsg1n1   tap1n  pkb1   sg1n1  vdd  pmos_slvt l=21n nfin=7        asej=6.237e-15 adej=6.237e-15 psej=255n pdej=255n  $ bit 1 switch, share of C_p
Rsg1n2   vdd    sg1n2  {2340*kr}
Nsg1n2   tap1n  pkb2   sg1n2  vdd  pmos_slvt l=21n nfin=7 nf=2   asej=1.247e-14 adej=1.247e-14 psej=510n pdej=510n  $ bit 2 switch, share of C_p
Rsg1n3   vdd    sg1n3  {1170*kr}
Nsg1n3   tap1n  pkb3   sg1n3  vdd  pmos_slvt l=21n nfin=14 nf=2  asej=2.495e-14 adej=2.495e-14 psej=888n pdej=888n  $ bit 3 switch, share of C_p
Lpk1n    tap1n  lr1n   {0.69n*kl}                                                                          $ m near 0.38 at code 6
Rpk1ns   lr1n   midn   {6.3*0.69*kr}

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------

* input pair
Nin2p    outn   midp   tail2  vss  nmos_slvt l=21n nfin=6 nf=12  asej=6.415e-14 adej=6.415e-14 psej=2736n pdej=2736n  $ same pair as stage 1, gm/ID 20 to 12
Nin2n    outp   midn   tail2  vss  nmos_slvt l=21n nfin=6 nf=12  asej=6.415e-14 adej=6.415e-14 psej=2736n pdej=2736n  $ matched half

* tail
Ntl2     tail2  vbn    vss    vss  nmos_lvt  l=21n nfin=7 nf=20  asej=1.247e-13 adej=1.247e-13 psej=5100n pdej=5100n  $ 360 uA at code 0, mirror density
Ntl2_0   tail2  tg0    vss    vss  nmos_lvt  l=21n nfin=9 nf=2   asej=1.604e-14 adej=1.604e-14 psej=618n pdej=618n  $ bit 0
Ntl2_1   tail2  tg1    vss    vss  nmos_lvt  l=21n nfin=9 nf=4   asej=3.208e-14 adej=3.208e-14 psej=1236n pdej=1236n  $ bit 1
Ntl2_2   tail2  tg2    vss    vss  nmos_lvt  l=21n nfin=9 nf=8   asej=6.415e-14 adej=6.415e-14 psej=2472n pdej=2472n  $ bit 2
Ntl2_3   tail2  tg3    vss    vss  nmos_lvt  l=21n nfin=3 nf=46  asej=1.23e-13 adej=1.23e-13 psej=6762n pdej=6762n  $ bit 3

* load, p side
Rld2p    vdd    tap2p  {591*kr}                                                                          $ R_L at code 0, R_L*C_L 4.7 ps at code 6
Rsg2p0   vdd    sg2p0  {9875*kr}
Nsg2p0   tap2p  pkb0   sg2p0  vdd  pmos_slvt l=21n nfin=5        asej=4.455e-15 adej=4.455e-15 psej=201n pdej=201n  $ bit 0 switch, share of C_p
Rsg2p1   vdd    sg2p1  {4940*kr}
Nsg2p1   tap2p  pkb1   sg2p1  vdd  pmos_slvt l=21n nfin=5 nf=2   asej=8.91e-15 adej=8.91e-15 psej=402n pdej=402n  $ bit 1 switch, share of C_p
Rsg2p2   vdd    sg2p2  {2470*kr}
Nsg2p2   tap2p  pkb2   sg2p2  vdd  pmos_slvt l=21n nfin=10 nf=2  asej=1.782e-14 adej=1.782e-14 psej=672n pdej=672n  $ bit 2 switch, share of C_p
Rsg2p3   vdd    sg2p3  {1235*kr}
Nsg2p3   tap2p  pkb3   sg2p3  vdd  pmos_slvt l=21n nfin=19 nf=2  asej=3.386e-14 adej=3.386e-14 psej=1158n pdej=1158n  $ bit 3 switch, share of C_p
Lpk2p    tap2p  lr2p   {0.81n*kl}                                                                         $ m near 0.38 at code 6
Rpk2ps   lr2p   outp   {6.3*0.81*kr}

* load, n side
Rld2n    vdd    tap2n  {591*kr}                                                                          $ R_L at code 0, R_L*C_L 4.7 ps at code 6
Rsg2n0   vdd    sg2n0  {9875*kr}
Nsg2n0   tap2n  pkb0   sg2n0  vdd  pmos_slvt l=21n nfin=5        asej=4.455e-15 adej=4.455e-15 psej=201n pdej=201n  $ bit 0 switch, share of C_p
Rsg2n1   vdd    sg2n1  {4940*kr}
Nsg2n1   tap2n  pkb1   sg2n1  vdd  pmos_slvt l=21n nfin=5 nf=2   asej=8.91e-15 adej=8.91e-15 psej=402n pdej=402n  $ bit 1 switch, share of C_p
Rsg2n2   vdd    sg2n2  {2470*kr}
Nsg2n2   tap2n  pkb2   sg2n2  vdd  pmos_slvt l=21n nfin=10 nf=2  asej=1.782e-14 adej=1.782e-14 psej=672n pdej=672n  $ bit 2 switch, share of C_p
Rsg2n3   vdd    sg2n3  {1235*kr}
Nsg2n3   tap2n  pkb3   sg2n3  vdd  pmos_slvt l=21n nfin=19 nf=2  asej=3.386e-14 adej=3.386e-14 psej=1158n pdej=1158n  $ bit 3 switch, share of C_p
Lpk2n    tap2n  lr2n   {0.81n*kl}                                                                         $ m near 0.38 at code 6
Rpk2ns   lr2n   outn   {6.3*0.81*kr}

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_inp    inp    vss  {0.15f*wire}
Cw_inn    inn    vss  {0.15f*wire}
Cw_pk0    pk0    vss  {0.15f*wire}
Cw_pk1    pk1    vss  {0.15f*wire}
Cw_pk2    pk2    vss  {0.15f*wire}
Cw_pk3    pk3    vss  {0.15f*wire}
Cw_vbn    vbn    vss  {0.15f*wire}
Cw_outp   outp   vss  {0.15f*wire}
Cw_outn   outn   vss  {0.15f*wire}
Cw_pkb0   pkb0   vss  {0.15f*wire}
Cw_pkb1   pkb1   vss  {0.15f*wire}
Cw_pkb2   pkb2   vss  {0.15f*wire}
Cw_pkb3   pkb3   vss  {0.15f*wire}
Cw_tg0    tg0    vss  {0.15f*wire}
Cw_tg1    tg1    vss  {0.15f*wire}
Cw_tg2    tg2    vss  {0.15f*wire}
Cw_tg3    tg3    vss  {0.15f*wire}
Cw_tail1  tail1  vss  {0.15f*wire}
Cw_tail2  tail2  vss  {0.15f*wire}
Cw_midp   midp   vss  {0.15f*wire}
Cw_midn   midn   vss  {0.15f*wire}
Cw_tap1p  tap1p  vss  {0.15f*wire}
Cw_tap1n  tap1n  vss  {0.15f*wire}
Cw_tap2p  tap2p  vss  {0.15f*wire}
Cw_tap2n  tap2n  vss  {0.15f*wire}
Cw_lr1p   lr1p   vss  {0.15f*wire}
Cw_lr1n   lr1n   vss  {0.15f*wire}
Cw_lr2p   lr2p   vss  {0.15f*wire}
Cw_lr2n   lr2n   vss  {0.15f*wire}
Cw_sg1p0  sg1p0  vss  {0.15f*wire}
Cw_sg1p1  sg1p1  vss  {0.15f*wire}
Cw_sg1p2  sg1p2  vss  {0.15f*wire}
Cw_sg1p3  sg1p3  vss  {0.15f*wire}
Cw_sg1n0  sg1n0  vss  {0.15f*wire}
Cw_sg1n1  sg1n1  vss  {0.15f*wire}
Cw_sg1n2  sg1n2  vss  {0.15f*wire}
Cw_sg1n3  sg1n3  vss  {0.15f*wire}
Cw_sg2p0  sg2p0  vss  {0.15f*wire}
Cw_sg2p1  sg2p1  vss  {0.15f*wire}
Cw_sg2p2  sg2p2  vss  {0.15f*wire}
Cw_sg2p3  sg2p3  vss  {0.15f*wire}
Cw_sg2n0  sg2n0  vss  {0.15f*wire}
Cw_sg2n1  sg2n1  vss  {0.15f*wire}
Cw_sg2n2  sg2n2  vss  {0.15f*wire}
Cw_sg2n3  sg2n3  vss  {0.15f*wire}
.ends rx_amp
