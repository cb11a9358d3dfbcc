* ============================================================================
* bad_block.sp  Block that breaks every convention once
* ============================================================================
.subckt bad_block a y vdd vss
Eamp   y   vss  a   vss  2
Nm1    y   a    vss vdd  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Nm2    y   a    vdd vdd  pmos_lvt l=21n nfin=2
Cbig   y   mid  10f
Lpk    y   lx   {1n*kl}
Rpk    lx  vdd  {5*kr}
Cw_a   a   vss  {0.15f*wire}
Cw_y   y   vss  {0.15f*wire}
Cw_lx  lx  vss  {0.15f*wire}
.ends bad_block
