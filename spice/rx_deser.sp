* ============================================================================
* rx_deser.sp  Retimer and two 1:4 deserialisers to 2 GHz
* ============================================================================

* ============================================================================
* Helper cells
* ============================================================================

* Static C2MOS latch, transparent while ck is high
.subckt rx_deser_latch d ck ckb q vdd vss
Nip    ia    d     vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ settles within half a ck8 period
Nipc   x     ckb   ia    vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ clocked device beside the output node
Ninc   x     ck    ib    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ clocked device beside the output node
Nin    ib    d     vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ settles within half a ck8 period
Nop    q     x     vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives one latch or the logic flop
Non    q     x     vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives one latch or the logic flop
Nfp    fa    q     vdd   vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak keeper
Nfpc   x     ck    fa    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak keeper
Nfnc   x     ckb   fb    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak keeper
Nfn    fb    q     vss   vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak keeper
Cw_x   x     vss {0.15f*wire}
Cw_ia  ia    vss {0.15f*wire}
Cw_ib  ib    vss {0.15f*wire}
Cw_fa  fa    vss {0.15f*wire}
Cw_fb  fb    vss {0.15f*wire}
.ends rx_deser_latch

* Flip-flop that takes d on ck rising
.subckt rx_deser_flop d ck ckb q vdd vss
Xm     d     ckb   ck    m     vdd vss rx_deser_latch
Xs     m     ck    ckb   q     vdd vss rx_deser_latch
Cw_m   m     vss {0.15f*wire}
.ends rx_deser_flop

* ============================================================================
* Deserialiser
* ============================================================================

.subckt rx_deser de do cks cksb ck4 ck4b ck2 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* Even retiming on cksb
* de moves after cks rising, so it is taken on cksb rising to line it up
* with do. Both streams then change in the cks-low half. The flop clock is
* two inverters late, which moves the edge toward the middle of de and
* tracks the slicer delay over corners.
Nr1p   rkb1  cksb  vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one of two delay stages
Nr1n   rkb1  cksb  vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one of two delay stages
Nr2p   rk    rkb1  vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives one flop
Nr2n   rk    rkb1  vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives one flop
Nr3p   rkbb  cks   vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ matches the rk path
Nr3n   rkbb  cks   vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ matches the rk path
Nr4p   rkb   rkbb  vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives one flop
Nr4n   rkb   rkbb  vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives one flop
Xre    de    rk    rkb   ev    vdd vss rx_deser_flop

* First rank on ck4
* Both streams are taken on both ck4 edges, which follow cks rising. The
* ck4-falling sample is relatched while ck4 is high so that the whole rank
* changes on ck4 rising.
Xae    ev    ck4   ck4b  ae    vdd vss rx_deser_flop
Xao    do    ck4   ck4b  ao    vdd vss rx_deser_flop
Xbe1   ev    ck4b  ck4   be1   vdd vss rx_deser_flop
Xbo1   do    ck4b  ck4   bo1   vdd vss rx_deser_flop
Xbe    be1   ck4   ck4b  be    vdd vss rx_deser_latch
Xbo    bo1   ck4   ck4b  bo    vdd vss rx_deser_latch

* Local ck2 phases
Nc2bp  c2b   ck2   vdd   vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ fans out to twenty latches
Nc2bn  c2b   ck2   vss   vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ fans out to twenty latches
Nc2p   c2    c2b   vdd   vdd  pmos_lvt  l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ fans out to twenty latches
Nc2n   c2    c2b   vss   vss  nmos_lvt  l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ fans out to twenty latches

* Second rank on ck2
* The first rank changes on ck4 rising and ck2 moves on ck4 falling, so each
* word bit is taken half a ck4 period from its transition. The ck2-falling
* samples are relatched while ck2 is high, which puts d0..d7 on ck2 rising.
Xare   ae    c2    c2b   d6    vdd vss rx_deser_flop
Xaro   ao    c2    c2b   d7    vdd vss rx_deser_flop
Xbre   be    c2    c2b   d4    vdd vss rx_deser_flop
Xbro   bo    c2    c2b   d5    vdd vss rx_deser_flop
Xafe1  ae    c2b   c2    afe1  vdd vss rx_deser_flop
Xafo1  ao    c2b   c2    afo1  vdd vss rx_deser_flop
Xbfe1  be    c2b   c2    bfe1  vdd vss rx_deser_flop
Xbfo1  bo    c2b   c2    bfo1  vdd vss rx_deser_flop
Xafe   afe1  c2    c2b   d2    vdd vss rx_deser_latch
Xafo   afo1  c2    c2b   d3    vdd vss rx_deser_latch
Xbfe   bfe1  c2    c2b   d0    vdd vss rx_deser_latch
Xbfo   bfo1  c2    c2b   d1    vdd vss rx_deser_latch

* Wire load
Cw_de    de    vss {0.15f*wire}
Cw_do    do    vss {0.15f*wire}
Cw_cks   cks   vss {0.15f*wire}
Cw_cksb  cksb  vss {0.15f*wire}
Cw_ck4   ck4   vss {0.15f*wire}
Cw_ck4b  ck4b  vss {0.15f*wire}
Cw_ck2   ck2   vss {0.15f*wire}
Cw_c2    c2    vss {0.15f*wire}
Cw_c2b   c2b   vss {0.15f*wire}
Cw_rkb1  rkb1  vss {0.15f*wire}
Cw_rk    rk    vss {0.15f*wire}
Cw_rkbb  rkbb  vss {0.15f*wire}
Cw_rkb   rkb   vss {0.15f*wire}
Cw_ev    ev    vss {0.15f*wire}
Cw_ae    ae    vss {0.15f*wire}
Cw_ao    ao    vss {0.15f*wire}
Cw_be1   be1   vss {0.15f*wire}
Cw_bo1   bo1   vss {0.15f*wire}
Cw_be    be    vss {0.15f*wire}
Cw_bo    bo    vss {0.15f*wire}
Cw_afe1  afe1  vss {0.15f*wire}
Cw_afo1  afo1  vss {0.15f*wire}
Cw_bfe1  bfe1  vss {0.15f*wire}
Cw_bfo1  bfo1  vss {0.15f*wire}
Cw_d0    d0    vss {0.15f*wire}
Cw_d1    d1    vss {0.15f*wire}
Cw_d2    d2    vss {0.15f*wire}
Cw_d3    d3    vss {0.15f*wire}
Cw_d4    d4    vss {0.15f*wire}
Cw_d5    d5    vss {0.15f*wire}
Cw_d6    d6    vss {0.15f*wire}
Cw_d7    d7    vss {0.15f*wire}

.ends rx_deser
