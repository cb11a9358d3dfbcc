* ============================================================================
* tx_driver.sp  Eight-segment SST pad driver with quiet mode
* ============================================================================

* ----------------------------------------------------------------------------
* Tap chain
* ----------------------------------------------------------------------------
* Two segments hang on each tap, and each tap is two inverters after
* the one before it, so the pad edge is spread by FinFET delay alone.
.subckt tx_driver_chain in t0 t1 t2 t3 vdd vss
Nin_p    x1       in       vdd      vdd  pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ input load, same on din and dinb
Nin_n    x1       in       vss      vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ input load, same on din and dinb
Nx_p     x2       x1       vdd      vdd  pmos_lvt l=21n nfin=18 asej=1.604e-14 adej=1.604e-14 psej=552n pdej=552n  $ taper to the first tap
Nx_n     x2       x1       vss      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ taper to the first tap
Nt0_p    t0       x2       vdd      vdd  pmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ drives two pre-drivers and the next stage
Nt0_n    t0       x2       vss      vss  nmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ drives two pre-drivers and the next stage
Nm1_p    m1       t0       vdd      vdd  pmos_lvt l=21n nfin=26 asej=2.317e-14 adej=2.317e-14 psej=768n pdej=768n  $ sets half the tap step
Nm1_n    m1       t0       vss      vss  nmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ sets half the tap step
Nt1_p    t1       m1       vdd      vdd  pmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ drives two pre-drivers and the next stage
Nt1_n    t1       m1       vss      vss  nmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ drives two pre-drivers and the next stage
Nm2_p    m2       t1       vdd      vdd  pmos_lvt l=21n nfin=26 asej=2.317e-14 adej=2.317e-14 psej=768n pdej=768n  $ sets half the tap step
Nm2_n    m2       t1       vss      vss  nmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ sets half the tap step
Nt2_p    t2       m2       vdd      vdd  pmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ drives two pre-drivers and the next stage
Nt2_n    t2       m2       vss      vss  nmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ drives two pre-drivers and the next stage
Nm3_p    m3       t2       vdd      vdd  pmos_lvt l=21n nfin=26 asej=2.317e-14 adej=2.317e-14 psej=768n pdej=768n  $ sets half the tap step
Nm3_n    m3       t2       vss      vss  nmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ sets half the tap step
Nt3_p    t3       m3       vdd      vdd  pmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ drives two pre-drivers and the next stage
Nt3_n    t3       m3       vss      vss  nmos_lvt l=21n nfin=32 asej=2.851e-14 adej=2.851e-14 psej=930n pdej=930n  $ drives two pre-drivers and the next stage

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
* b = aoi21(tap, nok, fdn) follow the data when the static inputs
* are at their data levels, and the final inverters drive the
* output gates. Every segment and every replica leg uses this cell.
.subckt tx_driver_pre tap pblk fub nok fdn gp gn vdd vss
Na_p1    a_s      pblk     vdd      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ stack of two, as strong as one inverter
Na_p2    a        tap      a_s      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ stack of two, as strong as one inverter
Na_p3    a        fub      vdd      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ forces a high
Na_n1    a        tap      a_n      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ stack of two, as strong as one inverter
Na_n2    a        pblk     a_n      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ holds a low with the pull-up blocked
Na_n3    a_n      fub      vss      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ stack of two, as strong as one inverter
Nb_n1    b        tap      b_s      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ stack of two, as strong as one inverter
Nb_n2    b_s      nok      vss      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ stack of two, as strong as one inverter
Nb_n3    b        fdn      vss      vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ forces b low
Nb_p1    b_p      tap      vdd      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ stack of two, as strong as one inverter
Nb_p2    b_p      nok      vdd      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ holds b high with the pull-down blocked
Nb_p3    b        fdn      b_p      vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ stack of two, as strong as one inverter

Ngp_p    gp       a        vdd      vdd  pmos_lvt l=21n nfin=28 asej=2.495e-14 adej=2.495e-14 psej=822n pdej=822n  $ output PMOS turn-off
Ngp_n    gp       a        vss      vss  nmos_lvt l=21n nfin=36 asej=3.208e-14 adej=3.208e-14 psej=1038n pdej=1038n  $ output PMOS turn-on, pad rise
Ngn_p    gn       b        vdd      vdd  pmos_lvt l=21n nfin=28 asej=2.495e-14 adej=2.495e-14 psej=822n pdej=822n  $ output NMOS turn-on, pad fall
Ngn_n    gn       b        vss      vss  nmos_lvt l=21n nfin=24 asej=2.138e-14 adej=2.138e-14 psej=714n pdej=714n  $ output NMOS turn-off

Cw_a_s a_s vss {0.15f*wire}
Cw_a_n a_n vss {0.15f*wire}
Cw_b_s b_s vss {0.15f*wire}
Cw_b_p b_p vss {0.15f*wire}
Cw_a   a   vss {0.15f*wire}
Cw_b   b   vss {0.15f*wire}
.ends tx_driver_pre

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

* pre-drivers, quiet parks even segments high and odd segments low
Xp0  t0 vss   quietb quietb vss   gp0 gn0 vdd vss  tx_driver_pre
Xp1  t0 quiet vdd    vdd    quiet gp1 gn1 vdd vss  tx_driver_pre
Xp2  t1 vss   quietb quietb vss   gp2 gn2 vdd vss  tx_driver_pre
Xp3  t1 quiet vdd    vdd    quiet gp3 gn3 vdd vss  tx_driver_pre
Xp4  t2 vss   quietb quietb vss   gp4 gn4 vdd vss  tx_driver_pre
Xp5  t2 quiet vdd    vdd    quiet gp5 gn5 vdd vss  tx_driver_pre
Xp6  t3 vss   quietb quietb vss   gp6 gn6 vdd vss  tx_driver_pre
Xp7  t3 quiet vdd    vdd    quiet gp7 gn7 vdd vss  tx_driver_pre

* output devices
* seg switches a segment off at the sources of its output devices.
Nue0     us0      segb0    vdd      vdd  pmos_lvt l=21n nfin=768 asej=6.843e-13 adej=6.843e-13 psej=20802n pdej=20802n  $ enable, a quarter of the data device's resistance
Nup0     up0      gp0      us0      vdd  pmos_lvt l=21n nfin=192 asej=1.711e-13 adej=1.711e-13 psej=5250n pdej=5250n  $ data device, 40 ohm at tt with its enable
Nuk0     up0      vdd      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ park, as strong as the stack
Nde0     ds0      seg0     vss      vss  nmos_lvt l=21n nfin=512 asej=4.562e-13 adej=4.562e-13 psej=13890n pdej=13890n  $ enable, a quarter of the data device's resistance
Ndn0     dn0      gn0      ds0      vss  nmos_lvt l=21n nfin=128 asej=1.14e-13 adej=1.14e-13 psej=3522n pdej=3522n  $ data device, 40 ohm at tt with its enable
Ndk0     dn0      vss      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ park, as strong as the stack
Nue1     us1      segb1    vdd      vdd  pmos_lvt l=21n nfin=768 asej=6.843e-13 adej=6.843e-13 psej=20802n pdej=20802n  $ enable, a quarter of the data device's resistance
Nup1     up1      gp1      us1      vdd  pmos_lvt l=21n nfin=192 asej=1.711e-13 adej=1.711e-13 psej=5250n pdej=5250n  $ data device, 40 ohm at tt with its enable
Nuk1     up1      vdd      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ park, as strong as the stack
Nde1     ds1      seg1     vss      vss  nmos_lvt l=21n nfin=512 asej=4.562e-13 adej=4.562e-13 psej=13890n pdej=13890n  $ enable, a quarter of the data device's resistance
Ndn1     dn1      gn1      ds1      vss  nmos_lvt l=21n nfin=128 asej=1.14e-13 adej=1.14e-13 psej=3522n pdej=3522n  $ data device, 40 ohm at tt with its enable
Ndk1     dn1      vss      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ park, as strong as the stack
Nue2     us2      segb2    vdd      vdd  pmos_lvt l=21n nfin=768 asej=6.843e-13 adej=6.843e-13 psej=20802n pdej=20802n  $ enable, a quarter of the data device's resistance
Nup2     up2      gp2      us2      vdd  pmos_lvt l=21n nfin=192 asej=1.711e-13 adej=1.711e-13 psej=5250n pdej=5250n  $ data device, 40 ohm at tt with its enable
Nuk2     up2      vdd      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ park, as strong as the stack
Nde2     ds2      seg2     vss      vss  nmos_lvt l=21n nfin=512 asej=4.562e-13 adej=4.562e-13 psej=13890n pdej=13890n  $ enable, a quarter of the data device's resistance
Ndn2     dn2      gn2      ds2      vss  nmos_lvt l=21n nfin=128 asej=1.14e-13 adej=1.14e-13 psej=3522n pdej=3522n  $ data device, 40 ohm at tt with its enable
Ndk2     dn2      vss      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ park, as strong as the stack
Nue3     us3      segb3    vdd      vdd  pmos_lvt l=21n nfin=768 asej=6.843e-13 adej=6.843e-13 psej=20802n pdej=20802n  $ enable, a quarter of the data device's resistance
Nup3     up3      gp3      us3      vdd  pmos_lvt l=21n nfin=192 asej=1.711e-13 adej=1.711e-13 psej=5250n pdej=5250n  $ data device, 40 ohm at tt with its enable
Nuk3     up3      vdd      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ park, as strong as the stack
Nde3     ds3      seg3     vss      vss  nmos_lvt l=21n nfin=512 asej=4.562e-13 adej=4.562e-13 psej=13890n pdej=13890n  $ enable, a quarter of the data device's resistance
Ndn3     dn3      gn3      ds3      vss  nmos_lvt l=21n nfin=128 asej=1.14e-13 adej=1.14e-13 psej=3522n pdej=3522n  $ data device, 40 ohm at tt with its enable
Ndk3     dn3      vss      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ park, as strong as the stack
Nue4     us4      segb4    vdd      vdd  pmos_lvt l=21n nfin=768 asej=6.843e-13 adej=6.843e-13 psej=20802n pdej=20802n  $ enable, a quarter of the data device's resistance
Nup4     up4      gp4      us4      vdd  pmos_lvt l=21n nfin=192 asej=1.711e-13 adej=1.711e-13 psej=5250n pdej=5250n  $ data device, 40 ohm at tt with its enable
Nuk4     up4      vdd      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ park, as strong as the stack
Nde4     ds4      seg4     vss      vss  nmos_lvt l=21n nfin=512 asej=4.562e-13 adej=4.562e-13 psej=13890n pdej=13890n  $ enable, a quarter of the data device's resistance
Ndn4     dn4      gn4      ds4      vss  nmos_lvt l=21n nfin=128 asej=1.14e-13 adej=1.14e-13 psej=3522n pdej=3522n  $ data device, 40 ohm at tt with its enable
Ndk4     dn4      vss      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ park, as strong as the stack
Nue5     us5      segb5    vdd      vdd  pmos_lvt l=21n nfin=768 asej=6.843e-13 adej=6.843e-13 psej=20802n pdej=20802n  $ enable, a quarter of the data device's resistance
Nup5     up5      gp5      us5      vdd  pmos_lvt l=21n nfin=192 asej=1.711e-13 adej=1.711e-13 psej=5250n pdej=5250n  $ data device, 40 ohm at tt with its enable
Nuk5     up5      vdd      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ park, as strong as the stack
Nde5     ds5      seg5     vss      vss  nmos_lvt l=21n nfin=512 asej=4.562e-13 adej=4.562e-13 psej=13890n pdej=13890n  $ enable, a quarter of the data device's resistance
Ndn5     dn5      gn5      ds5      vss  nmos_lvt l=21n nfin=128 asej=1.14e-13 adej=1.14e-13 psej=3522n pdej=3522n  $ data device, 40 ohm at tt with its enable
Ndk5     dn5      vss      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ park, as strong as the stack
Nue6     us6      segb6    vdd      vdd  pmos_lvt l=21n nfin=768 asej=6.843e-13 adej=6.843e-13 psej=20802n pdej=20802n  $ enable, a quarter of the data device's resistance
Nup6     up6      gp6      us6      vdd  pmos_lvt l=21n nfin=192 asej=1.711e-13 adej=1.711e-13 psej=5250n pdej=5250n  $ data device, 40 ohm at tt with its enable
Nuk6     up6      vdd      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ park, as strong as the stack
Nde6     ds6      seg6     vss      vss  nmos_lvt l=21n nfin=512 asej=4.562e-13 adej=4.562e-13 psej=13890n pdej=13890n  $ enable, a quarter of the data device's resistance
Ndn6     dn6      gn6      ds6      vss  nmos_lvt l=21n nfin=128 asej=1.14e-13 adej=1.14e-13 psej=3522n pdej=3522n  $ data device, 40 ohm at tt with its enable
Ndk6     dn6      vss      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ park, as strong as the stack
Nue7     us7      segb7    vdd      vdd  pmos_lvt l=21n nfin=768 asej=6.843e-13 adej=6.843e-13 psej=20802n pdej=20802n  $ enable, a quarter of the data device's resistance
Nup7     up7      gp7      us7      vdd  pmos_lvt l=21n nfin=192 asej=1.711e-13 adej=1.711e-13 psej=5250n pdej=5250n  $ data device, 40 ohm at tt with its enable
Nuk7     up7      vdd      vdd      vdd  pmos_lvt l=21n nfin=144 asej=1.283e-13 adej=1.283e-13 psej=3954n pdej=3954n  $ park, as strong as the stack
Nde7     ds7      seg7     vss      vss  nmos_lvt l=21n nfin=512 asej=4.562e-13 adej=4.562e-13 psej=13890n pdej=13890n  $ enable, a quarter of the data device's resistance
Ndn7     dn7      gn7      ds7      vss  nmos_lvt l=21n nfin=128 asej=1.14e-13 adej=1.14e-13 psej=3522n pdej=3522n  $ data device, 40 ohm at tt with its enable
Ndk7     dn7      vss      vss      vss  nmos_lvt l=21n nfin=96 asej=8.554e-14 adej=8.554e-14 psej=2658n pdej=2658n  $ park, as strong as the stack
* The resistors carry 350 of each segment's 400 ohm, so the driver follows kr.
Rup0     up0      pad      {350*kr}
Rdn0     dn0      pad      {350*kr}
Rup1     up1      pad      {350*kr}
Rdn1     dn1      pad      {350*kr}
Rup2     up2      pad      {350*kr}
Rdn2     dn2      pad      {350*kr}
Rup3     up3      pad      {350*kr}
Rdn3     dn3      pad      {350*kr}
Rup4     up4      pad      {350*kr}
Rdn4     dn4      pad      {350*kr}
Rup5     up5      pad      {350*kr}
Rdn5     dn5      pad      {350*kr}
Rup6     up6      pad      {350*kr}
Rdn6     dn6      pad      {350*kr}
Rup7     up7      pad      {350*kr}
Rdn7     dn7      pad      {350*kr}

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
Cw_us0     us0     vss {0.15f*wire}
Cw_up0     up0     vss {0.15f*wire}
Cw_ds0     ds0     vss {0.15f*wire}
Cw_dn0     dn0     vss {0.15f*wire}
Cw_us1     us1     vss {0.15f*wire}
Cw_up1     up1     vss {0.15f*wire}
Cw_ds1     ds1     vss {0.15f*wire}
Cw_dn1     dn1     vss {0.15f*wire}
Cw_us2     us2     vss {0.15f*wire}
Cw_up2     up2     vss {0.15f*wire}
Cw_ds2     ds2     vss {0.15f*wire}
Cw_dn2     dn2     vss {0.15f*wire}
Cw_us3     us3     vss {0.15f*wire}
Cw_up3     up3     vss {0.15f*wire}
Cw_ds3     ds3     vss {0.15f*wire}
Cw_dn3     dn3     vss {0.15f*wire}
Cw_us4     us4     vss {0.15f*wire}
Cw_up4     up4     vss {0.15f*wire}
Cw_ds4     ds4     vss {0.15f*wire}
Cw_dn4     dn4     vss {0.15f*wire}
Cw_us5     us5     vss {0.15f*wire}
Cw_up5     up5     vss {0.15f*wire}
Cw_ds5     ds5     vss {0.15f*wire}
Cw_dn5     dn5     vss {0.15f*wire}
Cw_us6     us6     vss {0.15f*wire}
Cw_up6     up6     vss {0.15f*wire}
Cw_ds6     ds6     vss {0.15f*wire}
Cw_dn6     dn6     vss {0.15f*wire}
Cw_us7     us7     vss {0.15f*wire}
Cw_up7     up7     vss {0.15f*wire}
Cw_ds7     ds7     vss {0.15f*wire}
Cw_dn7     dn7     vss {0.15f*wire}
.ends tx_driver
