* ============================================================================
* good_block.sp  Block that keeps every convention
* ============================================================================
.subckt good_block a y vdd vss
Nm1    y   a    vss vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Nm2    y   a    vdd vdd  pmos_lvt l=21n nfin=3 nf=2 asej=5.346e-15 adej=5.346e-15 psej=294n pdej=294n
Cdec   y   cx   {10f*kc}
Rdecs  cx  vss  2
Lpk    y   lx   {1n*kl}
Rpks   lx  vdd  {6.3*1*kr}
Rld    y   vdd  {400*kr}
Cw_a   a   vss  {0.15f*wire}
Cw_y   y   vss  {0.15f*wire}
Cw_cx  cx  vss  {0.15f*wire}
Cw_lx  lx  vss  {0.15f*wire}
.ends good_block
