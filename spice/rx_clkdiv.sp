* ============================================================================
* rx_clkdiv.sp  Divide-by-two and divide-by-four receive clocks
* ============================================================================

* ============================================================================
* Helper cells
* ============================================================================

* Static C2MOS latch, transparent while ck is high
.subckt rx_clkdiv_latch d ck ckb q x vdd vss
Nip    ia    d     vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ 8 GHz toggle needs a short input stack
Nipc   x     ckb   ia    vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ clocked device beside the output node
Ninc   x     ck    ib    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ clocked device beside the output node
Nin    ib    d     vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ 8 GHz toggle needs a short input stack
Nop    q     x     vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives the next latch and the buffer
Non    q     x     vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives the next latch and the buffer
Nfp    fa    q     vdd   vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak keeper
Nfpc   x     ck    fa    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak keeper
Nfnc   x     ckb   fb    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak keeper
Nfn    fb    q     vss   vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak keeper
Cw_ia  ia    vss {0.15f*wire}
Cw_ib  ib    vss {0.15f*wire}
Cw_fa  fa    vss {0.15f*wire}
Cw_fb  fb    vss {0.15f*wire}
.ends rx_clkdiv_latch

.subckt rx_clkdiv_inv1 a y vdd vss
Np     y     a     vdd   vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ keeper strength only
Nn     y     a     vss   vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ keeper strength only
.ends rx_clkdiv_inv1

.subckt rx_clkdiv_inv2 a y vdd vss
Np     y     a     vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ light load on the latch node
Nn     y     a     vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ light load on the latch node
.ends rx_clkdiv_inv2

.subckt rx_clkdiv_inv6 a y vdd vss
Np     y     a     vdd   vdd  pmos_lvt  l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ fanout of about three onto the clock load
Nn     y     a     vss   vss  nmos_lvt  l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ fanout of about three onto the clock load
.ends rx_clkdiv_inv6

* ============================================================================
* Divider
* ============================================================================

.subckt rx_clkdiv cks cksb ck4 ck4b ck2 ck2b vdd vss

* First stage on cks
* The slave is transparent while cks is high, so ck4 moves on cks rising.
Xm4    x4s   cksb  cks   m4    m4x   vdd vss rx_clkdiv_latch
Xs4    m4    cks   cksb  s4    x4s   vdd vss rx_clkdiv_latch

* 4 GHz buffers
Xb4a   s4    t4a   vdd vss rx_clkdiv_inv2  $ first stage of a fanout-of-three chain
Xb4b   x4s   t4b   vdd vss rx_clkdiv_inv2  $ first stage of a fanout-of-three chain
Xb4c   t4a   ck4   vdd vss rx_clkdiv_inv6  $ drives the deserialiser and second stage
Xb4d   t4b   ck4b  vdd vss rx_clkdiv_inv6  $ drives the deserialiser and second stage
Xk4a   ck4   ck4b  vdd vss rx_clkdiv_inv1  $ cross-coupled pair pulls the skew in
Xk4b   ck4b  ck4   vdd vss rx_clkdiv_inv1  $ cross-coupled pair pulls the skew in

* Second stage on ck4 falling
* Clocking from ck4b puts every ck2 edge half a ck4 period away from the
* deserialiser's first rank, which changes on ck4 rising.
Xm2    x2s   ck4   ck4b  m2    m2x   vdd vss rx_clkdiv_latch
Xs2    m2    ck4b  ck4   s2    x2s   vdd vss rx_clkdiv_latch

* 2 GHz buffers
Xb2a   s2    t2a   vdd vss rx_clkdiv_inv2  $ first stage of a fanout-of-three chain
Xb2b   x2s   t2b   vdd vss rx_clkdiv_inv2  $ first stage of a fanout-of-three chain
Xb2c   t2a   ck2   vdd vss rx_clkdiv_inv6  $ drives the deserialiser and rclk
Xb2d   t2b   ck2b  vdd vss rx_clkdiv_inv6  $ same drive as ck2
Xk2a   ck2   ck2b  vdd vss rx_clkdiv_inv1  $ cross-coupled pair pulls the skew in
Xk2b   ck2b  ck2   vdd vss rx_clkdiv_inv1  $ cross-coupled pair pulls the skew in

* Wire load
Cw_cks   cks   vss {0.15f*wire}
Cw_cksb  cksb  vss {0.15f*wire}
Cw_ck4   ck4   vss {0.15f*wire}
Cw_ck4b  ck4b  vss {0.15f*wire}
Cw_ck2   ck2   vss {0.15f*wire}
Cw_ck2b  ck2b  vss {0.15f*wire}
Cw_m4    m4    vss {0.15f*wire}
Cw_m4x   m4x   vss {0.15f*wire}
Cw_s4    s4    vss {0.15f*wire}
Cw_x4s   x4s   vss {0.15f*wire}
Cw_t4a   t4a   vss {0.15f*wire}
Cw_t4b   t4b   vss {0.15f*wire}
Cw_m2    m2    vss {0.15f*wire}
Cw_m2x   m2x   vss {0.15f*wire}
Cw_s2    s2    vss {0.15f*wire}
Cw_x2s   x2s   vss {0.15f*wire}
Cw_t2a   t2a   vss {0.15f*wire}
Cw_t2b   t2b   vss {0.15f*wire}

.ends rx_clkdiv
