* ============================================================================
* ser41_missing_stage.sp  tx_ser41 with the doutb final stage left out
* ============================================================================

.subckt tx_ser41 q0 q1 q2 q3 p0 p90 p180 p270 dout doutb vdd vss
Npk1 xc xt vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n
Nnk1 xc xt vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n
Npk2 xt xc vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n
Nnk2 xt xc vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n
Npt1 xtm xt vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Nnt1 xtm xt vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Npt2 dout xtm vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n
Nnt2 dout xtm vss vss nmos_lvt l=21n nfin=10 asej=8.91e-15 adej=8.91e-15 psej=336n pdej=336n
Npc1 xcm xc vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Nnc1 xcm xc vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Npo1 doutb dout vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n
Nno1 doutb dout vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n
Npo2 dout doutb vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n
Nno2 dout doutb vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n
Cw_xt    xt    vss {0.15f*wire}
Cw_xc    xc    vss {0.15f*wire}
Cw_xtm   xtm   vss {0.15f*wire}
Cw_xcm   xcm   vss {0.15f*wire}
Cw_dout  dout  vss {0.15f*wire}
Cw_doutb doutb vss {0.15f*wire}
.ends tx_ser41
