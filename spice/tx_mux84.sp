* ============================================================================
* tx_mux84.sp  Four 2:1 mux-latches on the 2 GHz clock
* ============================================================================

* ============================================================================
* Static latch, transparent while en is high
* ============================================================================
.subckt tx_mux84_latch d en enb q qb vdd vss
Np1  s1 d   vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ input stack, two high, sets d-to-q
Np2  qb enb s1  vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same as its stack partner
Nn2  qb en  s2  vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same as its stack partner
Nn1  s2 d   vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ input stack, two high, sets d-to-q
Np5  q  qb  vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives one mux input and keeper
Nn5  q  qb  vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives one mux input and keeper
Np3  s3 q   vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ keeper, weakest available
Np4  qb en  s3  vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ keeper, weakest available
Nn4  qb enb s4  vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ keeper, weakest available
Nn3  s4 q   vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ keeper, weakest available

Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_s4 s4 vss {0.15f*wire}
.ends tx_mux84_latch

* ============================================================================
* Clocked 2:1 mux, y = not a while sel is high, not b while low
* ============================================================================
.subckt tx_mux84_mux a b sel selb y vdd vss
Np1  s1 a    vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ stack of two, drives one inverter
Np2  y  selb s1  vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ stack of two, drives one inverter
Nn2  y  sel  s2  vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ stack of two, drives one inverter
Nn1  s2 a    vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ stack of two, drives one inverter
Np3  s3 b    vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ mirror of the a branch
Np4  y  sel  s3  vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ mirror of the a branch
Nn4  y  selb s4  vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ mirror of the a branch
Nn3  s4 b    vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ mirror of the a branch

Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_s4 s4 vss {0.15f*wire}
.ends tx_mux84_mux

* ============================================================================
* tx_mux84
* ============================================================================
.subckt tx_mux84 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vdd vss

* Clock buffers
* Each buffer inverts the opposite pin, so both local phases see one stage.
Npc1 c2  ck2b vdd vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ 16 latch and 8 mux clock gates
Nnc1 c2  ck2b vss vss nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ 16 latch and 8 mux clock gates
Npc2 c2b ck2  vdd vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ same load as c2
Nnc2 c2b ck2  vss vss nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ same load as c2

* Even latches, closed while ck2 is high
* The logic must launch d[7:0] 380 ps after ck2 rises (120 ps before the next
* rising edge). The even latches close on ck2 rising and the odd latches on
* ck2 falling, so this launch leaves about 125 ps of setup and of hold.
Xle0 d0 c2b c2 a0 ab0 vdd vss tx_mux84_latch
Xle1 d1 c2b c2 a1 ab1 vdd vss tx_mux84_latch
Xle2 d2 c2b c2 a2 ab2 vdd vss tx_mux84_latch
Xle3 d3 c2b c2 a3 ab3 vdd vss tx_mux84_latch

* Odd latches, closed while ck2 is low
Xlo0 d4 c2 c2b b0 bb0 vdd vss tx_mux84_latch
Xlo1 d5 c2 c2b b1 bb1 vdd vss tx_mux84_latch
Xlo2 d6 c2 c2b b2 bb2 vdd vss tx_mux84_latch
Xlo3 d7 c2 c2b b3 bb3 vdd vss tx_mux84_latch

* Output muxes
Xm0 a0 b0 c2 c2b y0 vdd vss tx_mux84_mux
Xm1 a1 b1 c2 c2b y1 vdd vss tx_mux84_mux
Xm2 a2 b2 c2 c2b y2 vdd vss tx_mux84_mux
Xm3 a3 b3 c2 c2b y3 vdd vss tx_mux84_mux

* Output inverters
Npq0 q0 y0 vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one serialiser latch input, 4 fins
Nnq0 q0 y0 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one serialiser latch input, 4 fins
Npq1 q1 y1 vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one serialiser latch input, 4 fins
Nnq1 q1 y1 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one serialiser latch input, 4 fins
Npq2 q2 y2 vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one serialiser latch input, 4 fins
Nnq2 q2 y2 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one serialiser latch input, 4 fins
Npq3 q3 y3 vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one serialiser latch input, 4 fins
Nnq3 q3 y3 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one serialiser latch input, 4 fins

* Wire load
Cw_d0   d0   vss {0.15f*wire}
Cw_d1   d1   vss {0.15f*wire}
Cw_d2   d2   vss {0.15f*wire}
Cw_d3   d3   vss {0.15f*wire}
Cw_d4   d4   vss {0.15f*wire}
Cw_d5   d5   vss {0.15f*wire}
Cw_d6   d6   vss {0.15f*wire}
Cw_d7   d7   vss {0.15f*wire}
Cw_ck2  ck2  vss {0.15f*wire}
Cw_ck2b ck2b vss {0.15f*wire}
Cw_c2   c2   vss {0.15f*wire}
Cw_c2b  c2b  vss {0.15f*wire}
Cw_a0   a0   vss {0.15f*wire}
Cw_a1   a1   vss {0.15f*wire}
Cw_a2   a2   vss {0.15f*wire}
Cw_a3   a3   vss {0.15f*wire}
Cw_ab0  ab0  vss {0.15f*wire}
Cw_ab1  ab1  vss {0.15f*wire}
Cw_ab2  ab2  vss {0.15f*wire}
Cw_ab3  ab3  vss {0.15f*wire}
Cw_b0   b0   vss {0.15f*wire}
Cw_b1   b1   vss {0.15f*wire}
Cw_b2   b2   vss {0.15f*wire}
Cw_b3   b3   vss {0.15f*wire}
Cw_bb0  bb0  vss {0.15f*wire}
Cw_bb1  bb1  vss {0.15f*wire}
Cw_bb2  bb2  vss {0.15f*wire}
Cw_bb3  bb3  vss {0.15f*wire}
Cw_y0   y0   vss {0.15f*wire}
Cw_y1   y1   vss {0.15f*wire}
Cw_y2   y2   vss {0.15f*wire}
Cw_y3   y3   vss {0.15f*wire}
Cw_q0   q0   vss {0.15f*wire}
Cw_q1   q1   vss {0.15f*wire}
Cw_q2   q2   vss {0.15f*wire}
Cw_q3   q3   vss {0.15f*wire}
.ends tx_mux84
