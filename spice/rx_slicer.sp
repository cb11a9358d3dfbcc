* ============================================================================
* rx_slicer.sp  StrongARM slicer with SR latch and threshold trim
* ============================================================================

.subckt rx_slicer inp inn clk vos0 vos1 vos2 vos3 vos4 vos5 vsign q qb vdd vss

* StrongARM core
Ntail  tail  clk   vss   vss  nmos_lvt  l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ a larger tail takes trim range, a smaller one slows ss_cold
Ninp   xp    inp   tail  vss  nmos_lvt  l=21n nfin=8 nf=6 asej=4.277e-14 adej=4.277e-14 psej=1692n pdej=1692n  $ 48 fins for 3 sigma offset near 22 mV over the 20 seeds
Ninn   xn    inn   tail  vss  nmos_lvt  l=21n nfin=8 nf=6 asej=4.277e-14 adej=4.277e-14 psej=1692n pdej=1692n  $ 48 fins for 3 sigma offset near 22 mV over the 20 seeds
Nlatp  sn    rn    xp    vss  nmos_lvt  l=21n nfin=8 nf=2 asej=1.426e-14 adej=1.426e-14 psej=564n pdej=564n  $ reaches the input at about 0.4 of its own spread, so 16 fins
Nlatn  rn    sn    xn    vss  nmos_lvt  l=21n nfin=8 nf=2 asej=1.426e-14 adej=1.426e-14 psej=564n pdej=564n  $ reaches the input at about 0.4 of its own spread, so 16 fins
Nldp   sn    rn    vdd   vdd  pmos_lvt  l=21n nfin=3 nf=2 asej=5.346e-15 adej=5.346e-15 psej=294n pdej=294n  $ restores the high side in one phase
Nldn   rn    sn    vdd   vdd  pmos_lvt  l=21n nfin=3 nf=2 asej=5.346e-15 adej=5.346e-15 psej=294n pdej=294n  $ restores the high side in one phase

* Precharge
Nprsn  sn    clk   vdd   vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ resets sn within the low phase
Nprrn  rn    clk   vdd   vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ resets rn within the low phase
Nprxp  xp    clk   vdd   vdd  pmos_lvt  l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ full reset of xp and the tail charge behind it
Nprxn  xn    clk   vdd   vdd  pmos_lvt  l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ full reset of xn and the tail charge behind it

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
* Each side has binary legs from its integration node to a leg node, a sign
* switch and a shared foot on the clock. The foot keeps the trim current out
* of the tail. A bank returning into the tail lost three quarters of its range
* between 0.50 V and 0.61 V of input common mode, which the amplifier spans
* over the corners. Both sign gates come from local inverters, because a gate
* tied to vsign directly bounced with the tail.
Nsbp   vsb   vsign vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ holds the gate against clock coupling
Nsbn   vsb   vsign vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ holds the gate against clock coupling
Nstp   vst   vsb   vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same drive as vsb
Nstn   vst   vsb   vss   vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same drive as vsb

* Bits 0 and 1 are two-device stacks whose lower device is always on, so they
* weigh less than a fin without a floating node. A resistor leg was tried and
* moved the threshold the wrong way once larger legs were on.
Nbp0   xp    vos0  kp0   vss  nmos_rvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ LSB, rvt stack for about a quarter of bit 2
Nbp0a  kp0   vdd   mp    vss  nmos_rvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ always on
Nbp1   xp    vos1  kp1   vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ lvt stack for about 0.4 of bit 2
Nbp1a  kp1   vdd   mp    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ always on
Nbp2   xp    vos2  mp    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ one fin, about 10 mV at tt
Nbp3   xp    vos3  mp    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ binary in fins
Nbp4   xp    vos4  mp    vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ binary in fins
Nbp5   xp    vos5  mp    vss  nmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ binary in fins
Nsgp   mp    vsb   ft    vss  nmos_lvt  l=21n nfin=18 nf=2 asej=3.208e-14 adej=3.208e-14 psej=1104n pdej=1104n  $ with the foot, sets how far the full code bends
Nprmp  mp    clk   vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ leg node high before each decision

Nbn0   xn    vos0  kn0   vss  nmos_rvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ LSB, rvt stack for about a quarter of bit 2
Nbn0a  kn0   vdd   mn    vss  nmos_rvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ always on
Nbn1   xn    vos1  kn1   vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ lvt stack for about 0.4 of bit 2
Nbn1a  kn1   vdd   mn    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ always on
Nbn2   xn    vos2  mn    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ one fin, about 10 mV at tt
Nbn3   xn    vos3  mn    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ binary in fins
Nbn4   xn    vos4  mn    vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ binary in fins
Nbn5   xn    vos5  mn    vss  nmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ binary in fins
Nsgn   mn    vst   ft    vss  nmos_lvt  l=21n nfin=18 nf=2 asej=3.208e-14 adej=3.208e-14 psej=1104n pdej=1104n  $ with the foot, sets how far the full code bends
Nprmn  mn    clk   vdd   vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ leg node high before each decision

* The leg nodes are precharged because a leg node charged from the
* integration node through the first leg left that node about 7 mV short.
Nfoot  ft    clk   vss   vss  nmos_lvt  l=21n nfin=9 nf=2 asej=1.604e-14 adej=1.604e-14 psej=618n pdej=618n  $ trim foot, a larger one drives the full code past the pair's reach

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

Cw_kp0    kp0    vss {0.15f*wire}
Cw_kp1    kp1    vss {0.15f*wire}
Cw_mp     mp     vss {0.15f*wire}
Cw_kn0    kn0    vss {0.15f*wire}
Cw_kn1    kn1    vss {0.15f*wire}
Cw_mn     mn     vss {0.15f*wire}
Cw_ft     ft     vss {0.15f*wire}

.ends rx_slicer
