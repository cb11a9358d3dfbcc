* ============================================================================
* tx_replica.sp  Quarter-scale replica driver with strength trim
* ============================================================================

* ----------------------------------------------------------------------------
* Tap chain
* ----------------------------------------------------------------------------
* A copy of the driver's chain, so each leg turns on with its segment.
.subckt tx_replica_chain in t0 t1 t2 t3 vdd vss
Nin_p    x1       in       vdd      vdd  pmos_lvt l=21n nfin=9 asej=8.019e-15 adej=8.019e-15 psej=309n pdej=309n  $ 9:4 evens rise and fall over corners
Nin_n    x1       in       vss      vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ input load, same on din and dinb
Nx_p     x2       x1       vdd      vdd  pmos_lvt l=21n nfin=28 asej=2.495e-14 adej=2.495e-14 psej=822n pdej=822n  $ taper to the tap driver
Nx_n     x2       x1       vss      vss  nmos_lvt l=21n nfin=19 asej=1.693e-14 adej=1.693e-14 psej=579n pdej=579n  $ taper to the tap driver
Nt0_p    t0       x2       vdd      vdd  pmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ two pre-drivers and the next stage
Nt0_n    t0       x2       vss      vss  nmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ two pre-drivers and the next stage
Nm1_p    m1       t0       vdd      vdd  pmos_lvt l=21n nfin=20 asej=1.782e-14 adej=1.782e-14 psej=606n pdej=606n  $ with Nt, sets the tap step
Nm1_n    m1       t0       vss      vss  nmos_lvt l=21n nfin=13 asej=1.158e-14 adej=1.158e-14 psej=417n pdej=417n  $ with Nt, sets the tap step
Nt1_p    t1       m1       vdd      vdd  pmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ two pre-drivers and the next stage
Nt1_n    t1       m1       vss      vss  nmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ two pre-drivers and the next stage
Nm2_p    m2       t1       vdd      vdd  pmos_lvt l=21n nfin=20 asej=1.782e-14 adej=1.782e-14 psej=606n pdej=606n  $ with Nt, sets the tap step
Nm2_n    m2       t1       vss      vss  nmos_lvt l=21n nfin=13 asej=1.158e-14 adej=1.158e-14 psej=417n pdej=417n  $ with Nt, sets the tap step
Nt2_p    t2       m2       vdd      vdd  pmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ two pre-drivers and the next stage
Nt2_n    t2       m2       vss      vss  nmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ two pre-drivers and the next stage
Nm3_p    m3       t2       vdd      vdd  pmos_lvt l=21n nfin=20 asej=1.782e-14 adej=1.782e-14 psej=606n pdej=606n  $ with Nt, sets the tap step
Nm3_n    m3       t2       vss      vss  nmos_lvt l=21n nfin=13 asej=1.158e-14 adej=1.158e-14 psej=417n pdej=417n  $ with Nt, sets the tap step
Nt3_p    t3       m3       vdd      vdd  pmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ two pre-drivers and the next stage
Nt3_n    t3       m3       vss      vss  nmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ two pre-drivers and the next stage

Cw_x1  x1  vss {0.15f*wire}
Cw_x2  x2  vss {0.15f*wire}
Cw_m1  m1  vss {0.15f*wire}
Cw_m2  m2  vss {0.15f*wire}
Cw_m3  m3  vss {0.15f*wire}
.ends tx_replica_chain

* ----------------------------------------------------------------------------
* Segment pre-driver
* ----------------------------------------------------------------------------
* The tap carries inverted data. a = oai21(tap, pblk, fub) and
* b = aoi21(tap, nok, fdn) follow it at the data levels of the static
* inputs, and quiet forces them through pblk, fub, nok and fdn.
.subckt tx_replica_pre tap pblk fub nok fdn gp gn vdd vss
Na_p1    a_s      pblk     vdd      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ stack of two, drives the final inverter
Na_p2    a        tap      a_s      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ stack of two, drives the final inverter
Na_p3    a        fub      vdd      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ quiet forcing
Na_n1    a        tap      a_n      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ stack of two, drives the final inverter
Na_n2    a        pblk     a_n      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ quiet forcing
Na_n3    a_n      fub      vss      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ stack of two, drives the final inverter
Nb_n1    b        tap      b_s      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ stack of two, drives the final inverter
Nb_n2    b_s      nok      vss      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ stack of two, drives the final inverter
Nb_n3    b        fdn      vss      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ quiet forcing
Nb_p1    b_p      tap      vdd      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ stack of two, drives the final inverter
Nb_p2    b_p      nok      vdd      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ quiet forcing
Nb_p3    b        fdn      b_p      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ stack of two, drives the final inverter

Ngp_p    gp       a        vdd      vdd  pmos_lvt l=21n nfin=28 asej=2.495e-14 adej=2.495e-14 psej=822n pdej=822n  $ output PMOS off, pad fall
Ngp_n    gp       a        vss      vss  nmos_lvt l=21n nfin=34 asej=3.029e-14 adej=3.029e-14 psej=984n pdej=984n  $ output PMOS on, sized with Ngn_n to even the edges
Ngn_p    gn       b        vdd      vdd  pmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ output NMOS on, pad fall
Ngn_n    gn       b        vss      vss  nmos_lvt l=21n nfin=44 asej=3.92e-14 adej=3.92e-14 psej=1254n pdej=1254n  $ output NMOS off, sized with Ngp_n to even the edges

Cw_a_s a_s vss {0.15f*wire}
Cw_a_n a_n vss {0.15f*wire}
Cw_b_s b_s vss {0.15f*wire}
Cw_b_p b_p vss {0.15f*wire}
Cw_a   a   vss {0.15f*wire}
Cw_b   b   vss {0.15f*wire}
.ends tx_replica_pre

* ----------------------------------------------------------------------------
* Output branches
* ----------------------------------------------------------------------------
* The driver's output stage scaled to h/128 of a segment. A trim branch
* that is off turns its park device on, high on even legs and low on odd
* ones, so rep sees the same resistance and edge at every code.
.subckt tx_replica_b24 gp gn en enb pkp pkn rep vdd vss
Nue      us       enb      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ enable, a quarter of the data device's resistance
Nup      up       gp       us       vdd  pmos_lvt l=21n nfin=36 asej=3.208e-14 adej=3.208e-14 psej=1038n pdej=1038n  $ 24/128 of the driver's
Nuk      up       pkp      vdd      vdd  pmos_lvt l=21n nfin=27 asej=2.406e-14 adej=2.406e-14 psej=795n pdej=795n  $ park, about the stack's resistance
Nde      ds       en       vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ enable, a quarter of the data device's resistance
Ndn      dn       gn       ds       vss  nmos_lvt l=21n nfin=24 asej=2.138e-14 adej=2.138e-14 psej=714n pdej=714n  $ 24/128 of the driver's
Ndk      dn       pkn      vss      vss  nmos_lvt l=21n nfin=18 asej=1.604e-14 adej=1.604e-14 psej=552n pdej=552n  $ park, about the stack's resistance
Rup      up       rep      {1.867k*kr}
Rdn      dn       rep      {1.867k*kr}

Cw_us  us  vss {0.15f*wire}
Cw_up  up  vss {0.15f*wire}
Cw_ds  ds  vss {0.15f*wire}
Cw_dn  dn  vss {0.15f*wire}
.ends tx_replica_b24

.subckt tx_replica_b8 gp gn en enb pkp pkn rep vdd vss
Nue      us       enb      vdd      vdd  pmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ enable, a quarter of the data device's resistance
Nup      up       gp       us       vdd  pmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ 8/128 of the driver's
Nuk      up       pkp      vdd      vdd  pmos_lvt l=21n nfin=9 asej=8.019e-15 adej=8.019e-15 psej=309n pdej=309n  $ park, about the stack's resistance
Nde      ds       en       vss      vss  nmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ enable, a quarter of the data device's resistance
Ndn      dn       gn       ds       vss  nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ 8/128 of the driver's
Ndk      dn       pkn      vss      vss  nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ park, about the stack's resistance
Rup      up       rep      {5.6k*kr}
Rdn      dn       rep      {5.6k*kr}

Cw_us  us  vss {0.15f*wire}
Cw_up  up  vss {0.15f*wire}
Cw_ds  ds  vss {0.15f*wire}
Cw_dn  dn  vss {0.15f*wire}
.ends tx_replica_b8

.subckt tx_replica_b4 gp gn en enb pkp pkn rep vdd vss
Nue      us       enb      vdd      vdd  pmos_lvt l=21n nfin=24 asej=2.138e-14 adej=2.138e-14 psej=714n pdej=714n  $ enable, a quarter of the data device's resistance
Nup      up       gp       us       vdd  pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ 4/128 of the driver's
Nuk      up       pkp      vdd      vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ park, about the stack's resistance
Nde      ds       en       vss      vss  nmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ enable, a quarter of the data device's resistance
Ndn      dn       gn       ds       vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ 4/128 of the driver's
Ndk      dn       pkn      vss      vss  nmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ park, about the stack's resistance
Rup      up       rep      {11.2k*kr}
Rdn      dn       rep      {11.2k*kr}

Cw_us  us  vss {0.15f*wire}
Cw_up  up  vss {0.15f*wire}
Cw_ds  ds  vss {0.15f*wire}
Cw_dn  dn  vss {0.15f*wire}
.ends tx_replica_b4

.subckt tx_replica_b2 gp gn en enb pkp pkn rep vdd vss
Nue      us       enb      vdd      vdd  pmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ enable, a quarter of the data device's resistance
Nup      up       gp       us       vdd  pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ 2/128 of the driver's
Nuk      up       pkp      vdd      vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ park, about the stack's resistance
Nde      ds       en       vss      vss  nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ enable, a quarter of the data device's resistance
Ndn      dn       gn       ds       vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ 2/128 of the driver's
Ndk      dn       pkn      vss      vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ park, about the stack's resistance
Rup      up       rep      {22.4k*kr}
Rdn      dn       rep      {22.4k*kr}

Cw_us  us  vss {0.15f*wire}
Cw_up  up  vss {0.15f*wire}
Cw_ds  ds  vss {0.15f*wire}
Cw_dn  dn  vss {0.15f*wire}
.ends tx_replica_b2

.subckt tx_replica_b1 gp gn en enb pkp pkn rep vdd vss
Nue      us       enb      vdd      vdd  pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ enable, a quarter of the data device's resistance
Nup      up       gp       us       vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ 1/128 of the driver's
Nuk      up       pkp      vdd      vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ park, about the stack's resistance
Nde      ds       en       vss      vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ enable, a quarter of the data device's resistance
Ndn      dn       gn       ds       vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ 1/128 of the driver's
Ndk      dn       pkn      vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ park, about the stack's resistance
Rup      up       rep      {44.8k*kr}
Rdn      dn       rep      {44.8k*kr}

Cw_us  us  vss {0.15f*wire}
Cw_up  up  vss {0.15f*wire}
Cw_ds  ds  vss {0.15f*wire}
Cw_dn  dn  vss {0.15f*wire}
.ends tx_replica_b1

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
.subckt tx_replica dinb rep0 rep1 rep2 rep3 rep4 rep5 quiet rep vdd vss

* taps, a copy of the driver's chain
Xch  dinb t0 t1 t2 t3 vdd vss  tx_replica_chain

* static levels
Nq_p     quietb   quiet    vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nq_n     quietb   quiet    vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr0_p    repb0    rep0     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr0_n    repb0    rep0     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr1_p    repb1    rep1     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr1_n    repb1    rep1     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr2_p    repb2    rep2     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr2_n    repb2    rep2     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr3_p    repb3    rep3     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr3_n    repb3    rep3     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr4_p    repb4    rep4     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr4_n    repb4    rep4     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr5_p    repb5    rep5     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nr5_n    repb5    rep5     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level

* pre-drivers, copies of the driver's
Xp0  t0 vss   quietb quietb vss   gp0 gn0 vdd vss  tx_replica_pre
Xp1  t0 quiet vdd    vdd    quiet gp1 gn1 vdd vss  tx_replica_pre
Xp2  t1 vss   quietb quietb vss   gp2 gn2 vdd vss  tx_replica_pre
Xp3  t1 quiet vdd    vdd    quiet gp3 gn3 vdd vss  tx_replica_pre
Xp4  t2 vss   quietb quietb vss   gp4 gn4 vdd vss  tx_replica_pre
Xp5  t2 quiet vdd    vdd    quiet gp5 gn5 vdd vss  tx_replica_pre
Xp6  t3 vss   quietb quietb vss   gp6 gn6 vdd vss  tx_replica_pre
Xp7  t3 quiet vdd    vdd    quiet gp7 gn7 vdd vss  tx_replica_pre

* output branches
* Each leg carries 3/16 of its segment fixed. The trims add to 1/8 of the
* driver, rep5 on every leg, rep4 on legs 2 to 5 and the rest on legs 3
* and 4, so every bit is centred on the edge and parks half high, half low.
Xf0    gp0 gn0 vdd  vss   vdd  vss   rep vdd vss  tx_replica_b24
Xb5_0  gp0 gn0 rep5 repb5 rep5 vss   rep vdd vss  tx_replica_b8
Xf1    gp1 gn1 vdd  vss   vdd  vss   rep vdd vss  tx_replica_b24
Xb5_1  gp1 gn1 rep5 repb5 vdd  repb5 rep vdd vss  tx_replica_b8
Xf2    gp2 gn2 vdd  vss   vdd  vss   rep vdd vss  tx_replica_b24
Xb5_2  gp2 gn2 rep5 repb5 rep5 vss   rep vdd vss  tx_replica_b8
Xb4_2  gp2 gn2 rep4 repb4 rep4 vss   rep vdd vss  tx_replica_b8
Xf3    gp3 gn3 vdd  vss   vdd  vss   rep vdd vss  tx_replica_b24
Xb5_3  gp3 gn3 rep5 repb5 vdd  repb5 rep vdd vss  tx_replica_b8
Xb4_3  gp3 gn3 rep4 repb4 vdd  repb4 rep vdd vss  tx_replica_b8
Xb3_3  gp3 gn3 rep3 repb3 vdd  repb3 rep vdd vss  tx_replica_b8
Xb2_3  gp3 gn3 rep2 repb2 vdd  repb2 rep vdd vss  tx_replica_b4
Xb1_3  gp3 gn3 rep1 repb1 vdd  repb1 rep vdd vss  tx_replica_b2
Xb0_3  gp3 gn3 rep0 repb0 vdd  repb0 rep vdd vss  tx_replica_b1
Xf4    gp4 gn4 vdd  vss   vdd  vss   rep vdd vss  tx_replica_b24
Xb5_4  gp4 gn4 rep5 repb5 rep5 vss   rep vdd vss  tx_replica_b8
Xb4_4  gp4 gn4 rep4 repb4 rep4 vss   rep vdd vss  tx_replica_b8
Xb3_4  gp4 gn4 rep3 repb3 rep3 vss   rep vdd vss  tx_replica_b8
Xb2_4  gp4 gn4 rep2 repb2 rep2 vss   rep vdd vss  tx_replica_b4
Xb1_4  gp4 gn4 rep1 repb1 rep1 vss   rep vdd vss  tx_replica_b2
Xb0_4  gp4 gn4 rep0 repb0 rep0 vss   rep vdd vss  tx_replica_b1
Xf5    gp5 gn5 vdd  vss   vdd  vss   rep vdd vss  tx_replica_b24
Xb5_5  gp5 gn5 rep5 repb5 vdd  repb5 rep vdd vss  tx_replica_b8
Xb4_5  gp5 gn5 rep4 repb4 vdd  repb4 rep vdd vss  tx_replica_b8
Xf6    gp6 gn6 vdd  vss   vdd  vss   rep vdd vss  tx_replica_b24
Xb5_6  gp6 gn6 rep5 repb5 rep5 vss   rep vdd vss  tx_replica_b8
Xf7    gp7 gn7 vdd  vss   vdd  vss   rep vdd vss  tx_replica_b24
Xb5_7  gp7 gn7 rep5 repb5 vdd  repb5 rep vdd vss  tx_replica_b8

* dummy gate load
Nxp0     vdd      gp0      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ gp0 to the driver's 192 fins
Nxn0     vss      gn0      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ gn0 to the driver's 128 fins
Nxp1     vdd      gp1      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ gp1 to the driver's 192 fins
Nxn1     vss      gn1      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ gn1 to the driver's 128 fins
Nxp2     vdd      gp2      vdd      vdd  pmos_lvt l=21n nfin=132 asej=1.176e-13 adej=1.176e-13 psej=3630n pdej=3630n  $ gp2 to the driver's 192 fins
Nxn2     vss      gn2      vss      vss  nmos_lvt l=21n nfin=88 asej=7.841e-14 adej=7.841e-14 psej=2442n pdej=2442n  $ gn2 to the driver's 128 fins
Nxp3     vdd      gp3      vdd      vdd  pmos_lvt l=21n nfin=109 asej=9.712e-14 adej=9.712e-14 psej=3009n pdej=3009n  $ gp3 to the driver's 192 fins
Nxn3     vss      gn3      vss      vss  nmos_lvt l=21n nfin=73 asej=6.504e-14 adej=6.504e-14 psej=2037n pdej=2037n  $ gn3 to the driver's 128 fins
Nxp4     vdd      gp4      vdd      vdd  pmos_lvt l=21n nfin=109 asej=9.712e-14 adej=9.712e-14 psej=3009n pdej=3009n  $ gp4 to the driver's 192 fins
Nxn4     vss      gn4      vss      vss  nmos_lvt l=21n nfin=73 asej=6.504e-14 adej=6.504e-14 psej=2037n pdej=2037n  $ gn4 to the driver's 128 fins
Nxp5     vdd      gp5      vdd      vdd  pmos_lvt l=21n nfin=132 asej=1.176e-13 adej=1.176e-13 psej=3630n pdej=3630n  $ gp5 to the driver's 192 fins
Nxn5     vss      gn5      vss      vss  nmos_lvt l=21n nfin=88 asej=7.841e-14 adej=7.841e-14 psej=2442n pdej=2442n  $ gn5 to the driver's 128 fins
Nxp6     vdd      gp6      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ gp6 to the driver's 192 fins
Nxn6     vss      gn6      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ gn6 to the driver's 128 fins
Nxp7     vdd      gp7      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ gp7 to the driver's 192 fins
Nxn7     vss      gn7      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ gn7 to the driver's 128 fins

* load
* With every branch counted, rep sees four times the pad's resistance. The
* two resistors are unequal so that rep rests as far below V_M as the
* summer lifts the pad above it. The load capacitance is a quarter of the
* pad's less what the branches hang on rep through their resistors. It is
* FinFET gate, which tracks the pad's time constant over corners better
* than a kc capacitor.
Rld_up   rep   vdd   {655*kr}
Rld_dn   rep   vss   {568*kr}
Ncp      vdd      rep      vdd      vdd  pmos_lvt l=21n nfin=170 asej=1.515e-13 adej=1.515e-13 psej=4656n pdej=4656n  $ load capacitance
Ncn      vss      rep      vss      vss  nmos_lvt l=21n nfin=170 asej=1.515e-13 adej=1.515e-13 psej=4656n pdej=4656n  $ load capacitance

* local wire load
Cw_dinb    dinb    vss {0.15f*wire}
Cw_rep0    rep0    vss {0.15f*wire}
Cw_rep1    rep1    vss {0.15f*wire}
Cw_rep2    rep2    vss {0.15f*wire}
Cw_rep3    rep3    vss {0.15f*wire}
Cw_rep4    rep4    vss {0.15f*wire}
Cw_rep5    rep5    vss {0.15f*wire}
Cw_repb0   repb0   vss {0.15f*wire}
Cw_repb1   repb1   vss {0.15f*wire}
Cw_repb2   repb2   vss {0.15f*wire}
Cw_repb3   repb3   vss {0.15f*wire}
Cw_repb4   repb4   vss {0.15f*wire}
Cw_repb5   repb5   vss {0.15f*wire}
Cw_quiet   quiet   vss {0.15f*wire}
Cw_quietb  quietb  vss {0.15f*wire}
Cw_rep     rep     vss {0.15f*wire}
Cw_t0      t0      vss {0.15f*wire}
Cw_t1      t1      vss {0.15f*wire}
Cw_t2      t2      vss {0.15f*wire}
Cw_t3      t3      vss {0.15f*wire}
Cw_gp0     gp0     vss {0.15f*wire}
Cw_gp1     gp1     vss {0.15f*wire}
Cw_gp2     gp2     vss {0.15f*wire}
Cw_gp3     gp3     vss {0.15f*wire}
Cw_gp4     gp4     vss {0.15f*wire}
Cw_gp5     gp5     vss {0.15f*wire}
Cw_gp6     gp6     vss {0.15f*wire}
Cw_gp7     gp7     vss {0.15f*wire}
Cw_gn0     gn0     vss {0.15f*wire}
Cw_gn1     gn1     vss {0.15f*wire}
Cw_gn2     gn2     vss {0.15f*wire}
Cw_gn3     gn3     vss {0.15f*wire}
Cw_gn4     gn4     vss {0.15f*wire}
Cw_gn5     gn5     vss {0.15f*wire}
Cw_gn6     gn6     vss {0.15f*wire}
Cw_gn7     gn7     vss {0.15f*wire}
.ends tx_replica
