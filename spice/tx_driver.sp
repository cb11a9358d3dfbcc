* ============================================================================
* tx_driver.sp  Eight-segment SST pad driver with quiet mode
* ============================================================================

* ----------------------------------------------------------------------------
* Tap chain
* ----------------------------------------------------------------------------
* Two segments hang on each tap and each tap is two inverters after the
* one before it, so FinFET delay alone spreads the pad edge.
.subckt tx_driver_chain in t0 t1 t2 t3 vdd vss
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
.ends tx_driver_chain

* ----------------------------------------------------------------------------
* Segment pre-driver
* ----------------------------------------------------------------------------
* The tap carries inverted data. a = oai21(tap, pblk, fub) and
* b = aoi21(tap, nok, fdn) follow it at the data levels of the static
* inputs, and quiet forces them through pblk, fub, nok and fdn.
.subckt tx_driver_pre tap pblk fub nok fdn gp gn vdd vss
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
.ends tx_driver_pre

* ----------------------------------------------------------------------------
* Segment output stage
* ----------------------------------------------------------------------------
* The resistors carry 350 of the segment's 400 ohm, so the driver's
* resistance follows kr. The park devices stay off here and give the
* drains the load of the replica's branches, which park with them.
.subckt tx_driver_out gp gn en enb pad vdd vss
Nue      us       enb      vdd      vdd  pmos_lvt l=21n nfin=768 asej=6.843e-13 adej=6.843e-13 psej=20802n pdej=20802n  $ enable, a quarter of the data device's resistance
Nup      up       gp       us       vdd  pmos_lvt l=21n nfin=192 asej=1.711e-13 adej=1.711e-13 psej=5250n pdej=5250n  $ 40 ohm at tt with its enable
Nuk      up       vdd      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ park, about the stack's resistance
Nde      ds       en       vss      vss  nmos_lvt l=21n nfin=512 asej=4.562e-13 adej=4.562e-13 psej=13890n pdej=13890n  $ enable, a quarter of the data device's resistance
Ndn      dn       gn       ds       vss  nmos_lvt l=21n nfin=128 asej=1.14e-13 adej=1.14e-13 psej=3522n pdej=3522n  $ 40 ohm at tt with its enable
Ndk      dn       vss      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ park, about the stack's resistance
Rup      up       pad      {350*kr}
Rdn      dn       pad      {350*kr}

Cw_us  us  vss {0.15f*wire}
Cw_up  up  vss {0.15f*wire}
Cw_ds  ds  vss {0.15f*wire}
Cw_dn  dn  vss {0.15f*wire}
.ends tx_driver_out

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------
.subckt tx_driver din seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 quiet pad vdd vss

* taps
Xch  din t0 t1 t2 t3 vdd vss  tx_driver_chain

* static levels
Nq_p     quietb   quiet    vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nq_n     quietb   quiet    vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns0_p    segb0    seg0     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns0_n    segb0    seg0     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns1_p    segb1    seg1     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns1_n    segb1    seg1     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns2_p    segb2    seg2     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns2_n    segb2    seg2     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns3_p    segb3    seg3     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns3_n    segb3    seg3     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns4_p    segb4    seg4     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns4_n    segb4    seg4     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns5_p    segb5    seg5     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns5_n    segb5    seg5     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns6_p    segb6    seg6     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns6_n    segb6    seg6     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns7_p    segb7    seg7     vdd      vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ns7_n    segb7    seg7     vss      vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level

* pre-drivers
* Quiet parks even segments high and odd segments low, 50 ohm to V_M
* with every segment on. seg turns a segment off at its output sources.
Xp0  t0 vss   quietb quietb vss   gp0 gn0 vdd vss  tx_driver_pre
Xp1  t0 quiet vdd    vdd    quiet gp1 gn1 vdd vss  tx_driver_pre
Xp2  t1 vss   quietb quietb vss   gp2 gn2 vdd vss  tx_driver_pre
Xp3  t1 quiet vdd    vdd    quiet gp3 gn3 vdd vss  tx_driver_pre
Xp4  t2 vss   quietb quietb vss   gp4 gn4 vdd vss  tx_driver_pre
Xp5  t2 quiet vdd    vdd    quiet gp5 gn5 vdd vss  tx_driver_pre
Xp6  t3 vss   quietb quietb vss   gp6 gn6 vdd vss  tx_driver_pre
Xp7  t3 quiet vdd    vdd    quiet gp7 gn7 vdd vss  tx_driver_pre

* output stages
Xo0  gp0 gn0 seg0 segb0 pad vdd vss  tx_driver_out
Xo1  gp1 gn1 seg1 segb1 pad vdd vss  tx_driver_out
Xo2  gp2 gn2 seg2 segb2 pad vdd vss  tx_driver_out
Xo3  gp3 gn3 seg3 segb3 pad vdd vss  tx_driver_out
Xo4  gp4 gn4 seg4 segb4 pad vdd vss  tx_driver_out
Xo5  gp5 gn5 seg5 segb5 pad vdd vss  tx_driver_out
Xo6  gp6 gn6 seg6 segb6 pad vdd vss  tx_driver_out
Xo7  gp7 gn7 seg7 segb7 pad vdd vss  tx_driver_out

* local wire load
Cw_din     din     vss {0.15f*wire}
Cw_seg0    seg0    vss {0.15f*wire}
Cw_seg1    seg1    vss {0.15f*wire}
Cw_seg2    seg2    vss {0.15f*wire}
Cw_seg3    seg3    vss {0.15f*wire}
Cw_seg4    seg4    vss {0.15f*wire}
Cw_seg5    seg5    vss {0.15f*wire}
Cw_seg6    seg6    vss {0.15f*wire}
Cw_seg7    seg7    vss {0.15f*wire}
Cw_segb0   segb0   vss {0.15f*wire}
Cw_segb1   segb1   vss {0.15f*wire}
Cw_segb2   segb2   vss {0.15f*wire}
Cw_segb3   segb3   vss {0.15f*wire}
Cw_segb4   segb4   vss {0.15f*wire}
Cw_segb5   segb5   vss {0.15f*wire}
Cw_segb6   segb6   vss {0.15f*wire}
Cw_segb7   segb7   vss {0.15f*wire}
Cw_quiet   quiet   vss {0.15f*wire}
Cw_quietb  quietb  vss {0.15f*wire}
Cw_pad     pad     vss {0.15f*wire}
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
.ends tx_driver
