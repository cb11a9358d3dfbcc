* ============================================================================
* tx_driver.sp  Eight-segment SST pad driver with quiet mode
* ============================================================================

* ----------------------------------------------------------------------------
* Segment control, static
* ----------------------------------------------------------------------------
* upoff  pull-up held off        upon   pull-up forced on
* dnen   pull-down follows data  dnonb  pull-down forced on (low)
.subckt tx_driver_ctl en qup qdn upoff upon dnen dnonb vdd vss
Nen_p    enb   en    vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nen_n    enb   en    vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nqu_p    qupb  qup   vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nqu_n    qupb  qup   vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nqd_p    qdnb  qdn   vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nqd_n    qdnb  qdn   vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level

* upoff = nand(en, qdnb)
Nuf_p1   upoff en    vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nuf_p2   upoff qdnb  vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nuf_n1   upoff en    uf_s  vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nuf_n2   uf_s  qdnb  vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level

* upon = nor(enb, qupb)
Nun_p1   un_s  enb   vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nun_p2   upon  qupb  un_s  vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nun_n1   upon  enb   vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nun_n2   upon  qupb  vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level

* dnen = nor(enb, qup)
Nde_p1   de_s  enb   vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nde_p2   dnen  qup   de_s  vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nde_n1   dnen  enb   vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nde_n2   dnen  qup   vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level

* dnonb = nand(en, qdn)
Ndo_p1   dnonb en    vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ndo_p2   dnonb qdn   vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ndo_n1   dnonb en    do_s  vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ndo_n2   do_s  qdn   vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level

Cw_enb   enb   vss {0.15f*wire}
Cw_qupb  qupb  vss {0.15f*wire}
Cw_qdnb  qdnb  vss {0.15f*wire}
Cw_uf_s  uf_s  vss {0.15f*wire}
Cw_un_s  un_s  vss {0.15f*wire}
Cw_de_s  de_s  vss {0.15f*wire}
Cw_do_s  do_s  vss {0.15f*wire}
.ends tx_driver_ctl

* ----------------------------------------------------------------------------
* One 400 ohm segment with its pre-driver
* ----------------------------------------------------------------------------
* x carries the inverted data, gp = nor(nor(x, upoff), upon) and
* gn = nand(nand(x, dnen), dnonb), so both gates follow x when enabled.
.subckt tx_driver_seg x upoff upon dnen dnonb gpo gno gp gn pad vdd vss

* first stage
Na_p1    a_s   upoff vdd   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ series pair, 2x the NMOS
Na_p2    ya    x     a_s   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ series pair, 2x the NMOS
Na_n1    ya    x     vss   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ 16 fins of load on x a segment
Na_n2    ya    upoff vss   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ matches Na_n1
Nb_n1    yb    x     b_s   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ series pair, 2x the PMOS
Nb_n2    b_s   dnen  vss   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ series pair, 2x the PMOS
Nb_p1    yb    x     vdd   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ 16 fins of load on x a segment
Nb_p2    yb    dnen  vdd   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ matches Nb_p1

* gate drivers
Nc_p1    c_s   upon  vdd   vdd  pmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ series pair sets the PMOS turn-off
Nc_p2    gpo   ya    c_s   vdd  pmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ series pair sets the PMOS turn-off
Nc_n1    gpo   ya    vss   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ sets the PMOS turn-on, pad rise
Nc_n2    gpo   upon  vss   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ matches Nc_n1
Nd_n1    gno   yb    d_s   vss  nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ series pair sets the NMOS turn-off
Nd_n2    d_s   dnonb vss   vss  nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ series pair sets the NMOS turn-off
Nd_p1    gno   yb    vdd   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ sets the NMOS turn-on, pad fall
Nd_p2    gno   dnonb vdd   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ matches Nd_p1

* output devices
Nup      up    gp    vdd   vdd  pmos_lvt l=21n nfin=64 asej=5.702e-14 adej=5.702e-14 psej=1794n pdej=1794n  $ 125 ohm at tt, rest is Rup
Ndn      dn    gn    vss   vss  nmos_lvt l=21n nfin=48 asej=4.277e-14 adej=4.277e-14 psej=1362n pdej=1362n  $ 125 ohm at tt, rest is Rdn
Rup      up    pad   {275*kr}
Rdn      dn    pad   {275*kr}

Cw_a_s   a_s   vss {0.15f*wire}
Cw_b_s   b_s   vss {0.15f*wire}
Cw_c_s   c_s   vss {0.15f*wire}
Cw_d_s   d_s   vss {0.15f*wire}
Cw_ya    ya    vss {0.15f*wire}
Cw_yb    yb    vss {0.15f*wire}
Cw_up    up    vss {0.15f*wire}
Cw_dn    dn    vss {0.15f*wire}
.ends tx_driver_seg

* ----------------------------------------------------------------------------
* Dummy first stage
* ----------------------------------------------------------------------------
.subckt tx_driver_dummy x vdd vss
Na_p1    a_s   vss   vdd   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ copy of the segment first stage
Na_p2    ya    x     a_s   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ copy of the segment first stage
Na_n1    ya    x     vss   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ copy of the segment first stage
Na_n2    ya    vss   vss   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ copy of the segment first stage
Nb_n1    yb    x     b_s   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ copy of the segment first stage
Nb_n2    b_s   vdd   vss   vss  nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ copy of the segment first stage
Nb_p1    yb    x     vdd   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ copy of the segment first stage
Nb_p2    yb    vdd   vdd   vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ copy of the segment first stage

Cw_a_s   a_s   vss {0.15f*wire}
Cw_b_s   b_s   vss {0.15f*wire}
Cw_ya    ya    vss {0.15f*wire}
Cw_yb    yb    vss {0.15f*wire}
.ends tx_driver_dummy

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------
.subckt tx_driver din seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 quiet pad vdd vss

* data input
Nin_p    xi    din   vdd   vdd  pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ fixed input load for tx_ser41
Nin_n    xi    din   vss   vss  nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ fixed input load for tx_ser41

* Rx delays the driver to meet the replica, whose quarter-size pre-driver is
* slowed by the fixed wire load on its nets.
Rx       xi    x     {1500*kr}

* quiet parks even segments high and odd segments low
Xc0  seg0 quiet vss   upoff0 upon0 dnen0 dnonb0 vdd vss  tx_driver_ctl
Xc1  seg1 vss   quiet upoff1 upon1 dnen1 dnonb1 vdd vss  tx_driver_ctl
Xc2  seg2 quiet vss   upoff2 upon2 dnen2 dnonb2 vdd vss  tx_driver_ctl
Xc3  seg3 vss   quiet upoff3 upon3 dnen3 dnonb3 vdd vss  tx_driver_ctl
Xc4  seg4 quiet vss   upoff4 upon4 dnen4 dnonb4 vdd vss  tx_driver_ctl
Xc5  seg5 vss   quiet upoff5 upon5 dnen5 dnonb5 vdd vss  tx_driver_ctl
Xc6  seg6 quiet vss   upoff6 upon6 dnen6 dnonb6 vdd vss  tx_driver_ctl
Xc7  seg7 vss   quiet upoff7 upon7 dnen7 dnonb7 vdd vss  tx_driver_ctl

* segments
Xs0  x upoff0 upon0 dnen0 dnonb0 gpo0 gno0 gp0 gn0 pad vdd vss  tx_driver_seg
Xs1  x upoff1 upon1 dnen1 dnonb1 gpo1 gno1 gp1 gn1 pad vdd vss  tx_driver_seg
Xs2  x upoff2 upon2 dnen2 dnonb2 gpo2 gno2 gp2 gn2 pad vdd vss  tx_driver_seg
Xs3  x upoff3 upon3 dnen3 dnonb3 gpo3 gno3 gp3 gn3 pad vdd vss  tx_driver_seg
Xs4  x upoff4 upon4 dnen4 dnonb4 gpo4 gno4 gp4 gn4 pad vdd vss  tx_driver_seg
Xs5  x upoff5 upon5 dnen5 dnonb5 gpo5 gno5 gp5 gn5 pad vdd vss  tx_driver_seg
Xs6  x upoff6 upon6 dnen6 dnonb6 gpo6 gno6 gp6 gn6 pad vdd vss  tx_driver_seg
Xs7  x upoff7 upon7 dnen7 dnonb7 gpo7 gno7 gp7 gn7 pad vdd vss  tx_driver_seg

* The replica input drives ten pre-drivers, so two dummy first stages bring x
* to the same fanout and hold the replica skew.
Xd0  x vdd vss  tx_driver_dummy
Xd1  x vdd vss  tx_driver_dummy

* gate resistors
* The segments turn on one after another through gate resistors stepped from
* 2k to 16k. The stagger sets the pad edge, and it follows kr more than device
* speed, which keeps the slow corners at 24 ps or slower and every corner under 30 ps.
Rgp0  gpo0  gp0  {2000*kr}
Rgn0  gno0  gn0  {2000*kr}
Rgp1  gpo1  gp1  {4000*kr}
Rgn1  gno1  gn1  {4000*kr}
Rgp2  gpo2  gp2  {6000*kr}
Rgn2  gno2  gn2  {6000*kr}
Rgp3  gpo3  gp3  {8000*kr}
Rgn3  gno3  gn3  {8000*kr}
Rgp4  gpo4  gp4  {10000*kr}
Rgn4  gno4  gn4  {10000*kr}
Rgp5  gpo5  gp5  {12000*kr}
Rgn5  gno5  gn5  {12000*kr}
Rgp6  gpo6  gp6  {14000*kr}
Rgn6  gno6  gn6  {14000*kr}
Rgp7  gpo7  gp7  {16000*kr}
Rgn7  gno7  gn7  {16000*kr}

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
Cw_quiet   quiet   vss {0.15f*wire}
Cw_pad     pad     vss {0.15f*wire}
Cw_x       x       vss {0.15f*wire}
Cw_xi      xi      vss {0.15f*wire}
Cw_upoff0  upoff0  vss {0.15f*wire}
Cw_upoff1  upoff1  vss {0.15f*wire}
Cw_upoff2  upoff2  vss {0.15f*wire}
Cw_upoff3  upoff3  vss {0.15f*wire}
Cw_upoff4  upoff4  vss {0.15f*wire}
Cw_upoff5  upoff5  vss {0.15f*wire}
Cw_upoff6  upoff6  vss {0.15f*wire}
Cw_upoff7  upoff7  vss {0.15f*wire}
Cw_upon0   upon0   vss {0.15f*wire}
Cw_upon1   upon1   vss {0.15f*wire}
Cw_upon2   upon2   vss {0.15f*wire}
Cw_upon3   upon3   vss {0.15f*wire}
Cw_upon4   upon4   vss {0.15f*wire}
Cw_upon5   upon5   vss {0.15f*wire}
Cw_upon6   upon6   vss {0.15f*wire}
Cw_upon7   upon7   vss {0.15f*wire}
Cw_dnen0   dnen0   vss {0.15f*wire}
Cw_dnen1   dnen1   vss {0.15f*wire}
Cw_dnen2   dnen2   vss {0.15f*wire}
Cw_dnen3   dnen3   vss {0.15f*wire}
Cw_dnen4   dnen4   vss {0.15f*wire}
Cw_dnen5   dnen5   vss {0.15f*wire}
Cw_dnen6   dnen6   vss {0.15f*wire}
Cw_dnen7   dnen7   vss {0.15f*wire}
Cw_dnonb0  dnonb0  vss {0.15f*wire}
Cw_dnonb1  dnonb1  vss {0.15f*wire}
Cw_dnonb2  dnonb2  vss {0.15f*wire}
Cw_dnonb3  dnonb3  vss {0.15f*wire}
Cw_dnonb4  dnonb4  vss {0.15f*wire}
Cw_dnonb5  dnonb5  vss {0.15f*wire}
Cw_dnonb6  dnonb6  vss {0.15f*wire}
Cw_dnonb7  dnonb7  vss {0.15f*wire}
Cw_gpo0  gpo0  vss {0.15f*wire}
Cw_gpo1  gpo1  vss {0.15f*wire}
Cw_gpo2  gpo2  vss {0.15f*wire}
Cw_gpo3  gpo3  vss {0.15f*wire}
Cw_gpo4  gpo4  vss {0.15f*wire}
Cw_gpo5  gpo5  vss {0.15f*wire}
Cw_gpo6  gpo6  vss {0.15f*wire}
Cw_gpo7  gpo7  vss {0.15f*wire}
Cw_gno0  gno0  vss {0.15f*wire}
Cw_gno1  gno1  vss {0.15f*wire}
Cw_gno2  gno2  vss {0.15f*wire}
Cw_gno3  gno3  vss {0.15f*wire}
Cw_gno4  gno4  vss {0.15f*wire}
Cw_gno5  gno5  vss {0.15f*wire}
Cw_gno6  gno6  vss {0.15f*wire}
Cw_gno7  gno7  vss {0.15f*wire}
Cw_gp0  gp0  vss {0.15f*wire}
Cw_gp1  gp1  vss {0.15f*wire}
Cw_gp2  gp2  vss {0.15f*wire}
Cw_gp3  gp3  vss {0.15f*wire}
Cw_gp4  gp4  vss {0.15f*wire}
Cw_gp5  gp5  vss {0.15f*wire}
Cw_gp6  gp6  vss {0.15f*wire}
Cw_gp7  gp7  vss {0.15f*wire}
Cw_gn0  gn0  vss {0.15f*wire}
Cw_gn1  gn1  vss {0.15f*wire}
Cw_gn2  gn2  vss {0.15f*wire}
Cw_gn3  gn3  vss {0.15f*wire}
Cw_gn4  gn4  vss {0.15f*wire}
Cw_gn5  gn5  vss {0.15f*wire}
Cw_gn6  gn6  vss {0.15f*wire}
Cw_gn7  gn7  vss {0.15f*wire}
.ends tx_driver
