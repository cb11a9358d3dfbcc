* ============================================================================
* rx_slicer.sp  StrongARM slicer with SR latch and threshold trim
* ============================================================================

.subckt rx_slicer inp inn clk vos0 vos1 vos2 vos3 vos4 vos5 vsign q qb vdd vss

* StrongARM core
Ntail  tail  clk   vss   vss  nmos_lvt  l=21n nfin=10 asej=8.91e-15 adej=8.91e-15 psej=336n pdej=336n  $ fast tail pull-down, sets integration current
Ninp   xp    inp   tail  vss  nmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ fixed by the amplifier load
Ninn   xn    inn   tail  vss  nmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ fixed by the amplifier load
Nlatp  sn    rn    xp    vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ regeneration gm, half the input pair
Nlatn  rn    sn    xn    vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ regeneration gm, half the input pair
Nldp   sn    rn    vdd   vdd  pmos_lvt  l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ restores the high side in one phase
Nldn   rn    sn    vdd   vdd  pmos_lvt  l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ restores the high side in one phase

* Precharge
Nprsn  sn    clk   vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ resets sn within the low phase
Nprrn  rn    clk   vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ resets rn within the low phase
Nprxp  xp    clk   vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ full reset of xp in the low phase
Nprxn  xn    clk   vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ full reset of xn in the low phase

* Buffers
* sn and rn see only these inverters because a latch gate on them loads the
* two sides differently by state and gives several mV of hysteresis.
Nisp   s     sn    vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same load on sn and rn in every state
Nisn   s     sn    vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same load on sn and rn in every state
Nirp   r     rn    vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same load on sn and rn in every state
Nirn   r     rn    vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same load on sn and rn in every state

* SR latch
Nqn1   q     r     vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ resets q in one gate delay
Nqn2   q     qb    vss   vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ hold path only
Nqp2   uq    qb    vdd   vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ stacked pull-up drives the deser input
Nqp1   q     r     uq    vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ stacked pull-up drives the deser input
Nqbn1  qb    s     vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ mirror of q side
Nqbn2  qb    q     vss   vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ mirror of q side
Nqbp2  uqb   q     vdd   vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ mirror of q side
Nqbp1  qb    s     uqb   vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ mirror of q side

* Threshold trim
* Each bit sinks current from one integration node through a resistor, with
* its fins scaled with its conductance. The sign picks the side. Both sign
* gates come from local inverters, because a gate tied to vsign directly
* bounced with the tail and the two signs differed in range by 40 mV.
Nsbp   vsb   vsign vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ holds the gate against tail coupling
Nsbn   vsb   vsign vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ holds the gate against tail coupling
Nstp   vst   vsb   vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same drive as vsb
Nstn   vst   vsb   vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same drive as vsb

Rtp0   xp    tp0   {266k*kr}
Rtp1   xp    tp1   {133k*kr}
Rtp2   xp    tp2   {66.5k*kr}
Rtp3   xp    tp3   {33.2k*kr}
Rtp4   xp    tp4   {16.6k*kr}
Rtp5   xp    tp5   {8.31k*kr}
Nbp0   tp0   vos0  mp    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ LSB, the resistor sets the weight
Nbp1   tp1   vos1  mp    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ one fin, the resistor sets the weight
Nbp2   tp2   vos2  mp    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ scaled with conductance
Nbp3   tp3   vos3  mp    vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ scaled with conductance
Nbp4   tp4   vos4  mp    vss  nmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ scaled with conductance
Nbp5   tp5   vos5  mp    vss  nmos_lvt  l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ scaled with conductance
Nsgp   mp    vsb   tail  vss  nmos_lvt  l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ common series switch, small drop at full code

Rtn0   xn    tn0   {266k*kr}
Rtn1   xn    tn1   {133k*kr}
Rtn2   xn    tn2   {66.5k*kr}
Rtn3   xn    tn3   {33.2k*kr}
Rtn4   xn    tn4   {16.6k*kr}
Rtn5   xn    tn5   {8.31k*kr}
Nbn0   tn0   vos0  mn    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ LSB, the resistor sets the weight
Nbn1   tn1   vos1  mn    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ one fin, the resistor sets the weight
Nbn2   tn2   vos2  mn    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ scaled with conductance
Nbn3   tn3   vos3  mn    vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ scaled with conductance
Nbn4   tn4   vos4  mn    vss  nmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ scaled with conductance
Nbn5   tn5   vos5  mn    vss  nmos_lvt  l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ scaled with conductance
Nsgn   mn    vst   tail  vss  nmos_lvt  l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ common series switch, small drop at full code

* Wire load
Cw_inp    inp    vss {0.15f*wire}
Cw_inn    inn    vss {0.15f*wire}
Cw_clk    clk    vss {0.15f*wire}
Cw_vos0   vos0   vss {0.15f*wire}
Cw_vos1   vos1   vss {0.15f*wire}
Cw_vos2   vos2   vss {0.15f*wire}
Cw_vos3   vos3   vss {0.15f*wire}
Cw_vos4   vos4   vss {0.15f*wire}
Cw_vos5   vos5   vss {0.15f*wire}
Cw_vsign  vsign  vss {0.15f*wire}
Cw_vsb    vsb    vss {0.15f*wire}
Cw_vst    vst    vss {0.15f*wire}
Cw_q      q      vss {0.15f*wire}
Cw_qb     qb     vss {0.15f*wire}
Cw_tail   tail   vss {0.15f*wire}
Cw_xp     xp     vss {0.15f*wire}
Cw_xn     xn     vss {0.15f*wire}
Cw_sn     sn     vss {0.15f*wire}
Cw_rn     rn     vss {0.15f*wire}
Cw_s      s      vss {0.15f*wire}
Cw_r      r      vss {0.15f*wire}
Cw_uq     uq     vss {0.15f*wire}
Cw_uqb    uqb    vss {0.15f*wire}
Cw_mp     mp     vss {0.15f*wire}
Cw_mn     mn     vss {0.15f*wire}

Cw_tp0    tp0    vss {0.15f*wire}
Cw_tp1    tp1    vss {0.15f*wire}
Cw_tp2    tp2    vss {0.15f*wire}
Cw_tp3    tp3    vss {0.15f*wire}
Cw_tp4    tp4    vss {0.15f*wire}
Cw_tp5    tp5    vss {0.15f*wire}
Cw_tn0    tn0    vss {0.15f*wire}
Cw_tn1    tn1    vss {0.15f*wire}
Cw_tn2    tn2    vss {0.15f*wire}
Cw_tn3    tn3    vss {0.15f*wire}
Cw_tn4    tn4    vss {0.15f*wire}
Cw_tn5    tn5    vss {0.15f*wire}

.ends rx_slicer
