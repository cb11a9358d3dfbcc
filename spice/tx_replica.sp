* ============================================================================
* tx_replica.sp  Quarter-scale replica driver with strength trim
* ============================================================================

* ----------------------------------------------------------------------------
* Segment control, static
* ----------------------------------------------------------------------------
* upoff  pull-up held off        upon   pull-up forced on
* dnen   pull-down follows data  dnonb  pull-down forced on (low)
.subckt tx_replica_ctl en qup qdn upoff upon dnen dnonb vdd vss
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
.ends tx_replica_ctl

* ----------------------------------------------------------------------------
* Trim enable, off in quiet
* ----------------------------------------------------------------------------
.subckt tx_replica_gate bit quiet en enb vdd vss
Nb_p     bitb  bit   vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Nb_n     bitb  bit   vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ng_p1    g_s   bitb  vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ng_p2    en    quiet g_s   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ng_n1    en    bitb  vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ng_n2    en    quiet vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ne_p     enb   en    vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level
Ne_n     enb   en    vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static level

Cw_bitb  bitb  vss {0.15f*wire}
Cw_g_s   g_s   vss {0.15f*wire}
.ends tx_replica_gate

* ----------------------------------------------------------------------------
* Pre-driver, quarter of the driver segment
* ----------------------------------------------------------------------------
.subckt tx_replica_pre x upoff upon dnen dnonb gpo gno vdd vss

* first stage
Na_p1    a_s   upoff vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Na_p2    ya    x     a_s   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Na_n1    ya    x     vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Na_n2    ya    upoff vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Nb_n1    yb    x     b_s   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Nb_n2    b_s   dnen  vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Nb_p1    yb    x     vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Nb_p2    yb    dnen  vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver

* gate drivers
Nc_p1    c_s   upon  vdd   vdd  pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ quarter of the driver
Nc_p2    gpo   ya    c_s   vdd  pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ quarter of the driver
Nc_n1    gpo   ya    vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Nc_n2    gpo   upon  vss   vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Nd_n1    gno   yb    d_s   vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ quarter of the driver
Nd_n2    d_s   dnonb vss   vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ quarter of the driver
Nd_p1    gno   yb    vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver
Nd_p2    gno   dnonb vdd   vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ quarter of the driver

Cw_a_s   a_s   vss {0.15f*wire}
Cw_b_s   b_s   vss {0.15f*wire}
Cw_c_s   c_s   vss {0.15f*wire}
Cw_d_s   d_s   vss {0.15f*wire}
Cw_ya    ya    vss {0.15f*wire}
Cw_yb    yb    vss {0.15f*wire}
.ends tx_replica_pre

* ----------------------------------------------------------------------------
* Quarter segment, 1600 ohm
* ----------------------------------------------------------------------------
.subckt tx_replica_leg gp gn rep vdd vss
Nup      up    gp    vdd   vdd  pmos_lvt l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ quarter of the driver, 500 ohm
Ndn      dn    gn    vss   vss  nmos_lvt l=21n nfin=12 asej=1.069e-14 adej=1.069e-14 psej=390n pdej=390n  $ quarter of the driver, 500 ohm
Rup      up    rep   {1100*kr}
Rdn      dn    rep   {1100*kr}

Cw_up    up    vss {0.15f*wire}
Cw_dn    dn    vss {0.15f*wire}
.ends tx_replica_leg

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
.subckt tx_replica dinb rep0 rep1 rep2 rep3 rep4 rep5 quiet rep vdd vss

* data input
Nin_p    x     dinb  vdd   vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ quarter of the driver input
Nin_n    x     dinb  vss   vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ quarter of the driver input

* trim enables, off in quiet
Xg0    rep0 quiet en0  enb0  vdd vss  tx_replica_gate
Xg1    rep1 quiet en1  enb1  vdd vss  tx_replica_gate
Xg2    rep2 quiet en2  enb2  vdd vss  tx_replica_gate
Xg3    rep3 quiet en3  enb3  vdd vss  tx_replica_gate
Xg4    rep4 quiet en4  enb4  vdd vss  tx_replica_gate
Xgm    vdd  quiet enm  enbm  vdd vss  tx_replica_gate

* Quiet parks three fixed segments high and three low, and one half of rep5
* each way. The other trim bits turn off, so at code 32 the quiet output
* resistance equals the active one.
Xc_s0  vdd   quiet vss   upoff_s0 upon_s0 dnen_s0 dnonb_s0 vdd vss  tx_replica_ctl
Xc_s1  vdd   vss   quiet upoff_s1 upon_s1 dnen_s1 dnonb_s1 vdd vss  tx_replica_ctl
Xc_s2  vdd   quiet vss   upoff_s2 upon_s2 dnen_s2 dnonb_s2 vdd vss  tx_replica_ctl
Xc_s3  rep5  quiet vss   upoff_s3 upon_s3 dnen_s3 dnonb_s3 vdd vss  tx_replica_ctl
Xc_s4  rep5  vss   quiet upoff_s4 upon_s4 dnen_s4 dnonb_s4 vdd vss  tx_replica_ctl
Xc_s5  vdd   vss   quiet upoff_s5 upon_s5 dnen_s5 dnonb_s5 vdd vss  tx_replica_ctl
Xc_s6  vdd   quiet vss   upoff_s6 upon_s6 dnen_s6 dnonb_s6 vdd vss  tx_replica_ctl
Xc_s7  vdd   vss   quiet upoff_s7 upon_s7 dnen_s7 dnonb_s7 vdd vss  tx_replica_ctl
Xc_b4  en4   vss   vss   upoff_b4 upon_b4 dnen_b4 dnonb_b4 vdd vss  tx_replica_ctl
Xc_m   enm   vss   vss   upoff_m  upon_m  dnen_m  dnonb_m  vdd vss  tx_replica_ctl

* pre-drivers
Xp_s0  x upoff_s0 upon_s0 dnen_s0 dnonb_s0 gpo_s0 gno_s0 vdd vss  tx_replica_pre
Xp_s1  x upoff_s1 upon_s1 dnen_s1 dnonb_s1 gpo_s1 gno_s1 vdd vss  tx_replica_pre
Xp_s2  x upoff_s2 upon_s2 dnen_s2 dnonb_s2 gpo_s2 gno_s2 vdd vss  tx_replica_pre
Xp_s3  x upoff_s3 upon_s3 dnen_s3 dnonb_s3 gpo_s3 gno_s3 vdd vss  tx_replica_pre
Xp_s4  x upoff_s4 upon_s4 dnen_s4 dnonb_s4 gpo_s4 gno_s4 vdd vss  tx_replica_pre
Xp_s5  x upoff_s5 upon_s5 dnen_s5 dnonb_s5 gpo_s5 gno_s5 vdd vss  tx_replica_pre
Xp_s6  x upoff_s6 upon_s6 dnen_s6 dnonb_s6 gpo_s6 gno_s6 vdd vss  tx_replica_pre
Xp_s7  x upoff_s7 upon_s7 dnen_s7 dnonb_s7 gpo_s7 gno_s7 vdd vss  tx_replica_pre
Xp_b4  x upoff_b4 upon_b4 dnen_b4 dnonb_b4 gpo_b4 gno_b4 vdd vss  tx_replica_pre
Xp_m   x upoff_m  upon_m  dnen_m  dnonb_m  gpo_m  gno_m  vdd vss  tx_replica_pre

* The gate resistors are fitted at tt so that the rep edge meets the pad edge
* on both polarities. Gates matched at mid-swing left rep 1 to 2 ps late, so
* the replica gates now lead their driver counterparts by up to 3.6 ps. The
* replica pull-down turns on with the driver pull-up, because rep carries
* inverted data, so the NMOS gates take the larger values.
* rep5 holds the middle pair of the stagger and rep4 and the small bits the
* middle value, so a trim step does not move the edge.
Rgp_s0   gpo_s0   gp_s0   {0.5k*kr}
Rgn_s0   gno_s0   gn_s0   {18.2k*kr}
Rgp_s1   gpo_s1   gp_s1   {6.0k*kr}
Rgn_s1   gno_s1   gn_s1   {26.5k*kr}
Rgp_s2   gpo_s2   gp_s2   {11.4k*kr}
Rgn_s2   gno_s2   gn_s2   {35.6k*kr}
Rgp_s3   gpo_s3   gp_s3   {17.0k*kr}
Rgn_s3   gno_s3   gn_s3   {45.0k*kr}
Rgp_s4   gpo_s4   gp_s4   {22.7k*kr}
Rgn_s4   gno_s4   gn_s4   {54.5k*kr}
Rgp_s5   gpo_s5   gp_s5   {28.5k*kr}
Rgn_s5   gno_s5   gn_s5   {64.0k*kr}
Rgp_s6   gpo_s6   gp_s6   {34.0k*kr}
Rgn_s6   gno_s6   gn_s6   {73.6k*kr}
Rgp_s7   gpo_s7   gp_s7   {39.5k*kr}
Rgn_s7   gno_s7   gn_s7   {83.3k*kr}
Rgp_b4   gpo_b4   gp_b4   {26.9k*kr}
Rgn_b4   gno_b4   gn_b4   {53.3k*kr}
Rgp_m    gpo_m    gp_m    {26.9k*kr}
Rgn_m    gno_m    gn_m    {53.3k*kr}

* output legs, six fixed, rep5 as two and rep4 as one
Xl_s0  gp_s0 gn_s0 rep vdd vss  tx_replica_leg
Xl_s1  gp_s1 gn_s1 rep vdd vss  tx_replica_leg
Xl_s2  gp_s2 gn_s2 rep vdd vss  tx_replica_leg
Xl_s3  gp_s3 gn_s3 rep vdd vss  tx_replica_leg
Xl_s4  gp_s4 gn_s4 rep vdd vss  tx_replica_leg
Xl_s5  gp_s5 gn_s5 rep vdd vss  tx_replica_leg
Xl_s6  gp_s6 gn_s6 rep vdd vss  tx_replica_leg
Xl_s7  gp_s7 gn_s7 rep vdd vss  tx_replica_leg
Xl_b4  gp_b4 gn_b4 rep vdd vss  tx_replica_leg

* rep3 to rep0 share one pre-driver and switch in series. Their gates add up
* to one leg, which keeps the pre-driver count at ten.
Nup_b3   up_b3  gp_m   vdd    vdd  pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ half leg
Nue_b3   ue_b3  enb3   up_b3  vdd  pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ enable, same as data device
Ndn_b3   dn_b3  gn_m   vss    vss  nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ half leg
Nde_b3   de_b3  en3    dn_b3  vss  nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ enable, same as data device
Rup_b3   ue_b3  rep    {1226*kr}
Rdn_b3   de_b3  rep    {1250*kr}
Nup_b2   up_b2  gp_m   vdd    vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ quarter leg
Nue_b2   ue_b2  enb2   up_b2  vdd  pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ enable, same as data device
Ndn_b2   dn_b2  gn_m   vss    vss  nmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ quarter leg
Nde_b2   de_b2  en2    dn_b2  vss  nmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ enable, same as data device
Rup_b2   ue_b2  rep    {2452*kr}
Rdn_b2   de_b2  rep    {2500*kr}
Nup_b1   up_b1  gp_m   vdd    vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ eighth leg
Nue_b1   ue_b1  enb1   up_b1  vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ enable, same as data device
Ndn_b1   dn_b1  gn_m   vss    vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ eighth leg
Nde_b1   de_b1  en1    dn_b1  vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ enable, same as data device
Rup_b1   ue_b1  rep    {4904*kr}
Rdn_b1   de_b1  rep    {6953*kr}
Nup_b0   up_b0  gp_m   vdd    vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ sixteenth leg, minimum
Nue_b0   ue_b0  enb0   up_b0  vdd  pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ enable, same as data device
Ndn_b0   dn_b0  gn_m   vss    vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ sixteenth leg, minimum
Nde_b0   de_b0  en0    dn_b0  vss  nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ enable, same as data device
Rup_b0   ue_b0  rep    {9808*kr}
Rdn_b0   de_b0  rep    {13.9k*kr}

* Replica load, 222 ohm to V_M with a quarter of the 120 fF pad. The load is
* four times the line in parallel with the summer input at the pad.
Rld_up   rep   vdd   {444*kr}
Rld_dn   rep   vss   {444*kr}
Crep     rep   crep  {30f*kc}
Rreps    crep  vss   2

* local wire load
Cw_dinb      dinb      vss {0.15f*wire}
Cw_rep0      rep0      vss {0.15f*wire}
Cw_rep1      rep1      vss {0.15f*wire}
Cw_rep2      rep2      vss {0.15f*wire}
Cw_rep3      rep3      vss {0.15f*wire}
Cw_rep4      rep4      vss {0.15f*wire}
Cw_rep5      rep5      vss {0.15f*wire}
Cw_quiet     quiet     vss {0.15f*wire}
Cw_rep       rep       vss {0.15f*wire}
Cw_x         x         vss {0.15f*wire}
Cw_crep      crep      vss {0.15f*wire}
Cw_en0       en0       vss {0.15f*wire}
Cw_en1       en1       vss {0.15f*wire}
Cw_en2       en2       vss {0.15f*wire}
Cw_en3       en3       vss {0.15f*wire}
Cw_en4       en4       vss {0.15f*wire}
Cw_enb0      enb0      vss {0.15f*wire}
Cw_enb1      enb1      vss {0.15f*wire}
Cw_enb2      enb2      vss {0.15f*wire}
Cw_enb3      enb3      vss {0.15f*wire}
Cw_enb4      enb4      vss {0.15f*wire}
Cw_enm       enm       vss {0.15f*wire}
Cw_enbm      enbm      vss {0.15f*wire}
Cw_upoff_s0  upoff_s0  vss {0.15f*wire}
Cw_upon_s0   upon_s0   vss {0.15f*wire}
Cw_dnen_s0   dnen_s0   vss {0.15f*wire}
Cw_dnonb_s0  dnonb_s0  vss {0.15f*wire}
Cw_gpo_s0    gpo_s0    vss {0.15f*wire}
Cw_gno_s0    gno_s0    vss {0.15f*wire}
Cw_gp_s0     gp_s0     vss {0.15f*wire}
Cw_gn_s0     gn_s0     vss {0.15f*wire}
Cw_upoff_s1  upoff_s1  vss {0.15f*wire}
Cw_upon_s1   upon_s1   vss {0.15f*wire}
Cw_dnen_s1   dnen_s1   vss {0.15f*wire}
Cw_dnonb_s1  dnonb_s1  vss {0.15f*wire}
Cw_gpo_s1    gpo_s1    vss {0.15f*wire}
Cw_gno_s1    gno_s1    vss {0.15f*wire}
Cw_gp_s1     gp_s1     vss {0.15f*wire}
Cw_gn_s1     gn_s1     vss {0.15f*wire}
Cw_upoff_s2  upoff_s2  vss {0.15f*wire}
Cw_upon_s2   upon_s2   vss {0.15f*wire}
Cw_dnen_s2   dnen_s2   vss {0.15f*wire}
Cw_dnonb_s2  dnonb_s2  vss {0.15f*wire}
Cw_gpo_s2    gpo_s2    vss {0.15f*wire}
Cw_gno_s2    gno_s2    vss {0.15f*wire}
Cw_gp_s2     gp_s2     vss {0.15f*wire}
Cw_gn_s2     gn_s2     vss {0.15f*wire}
Cw_upoff_s3  upoff_s3  vss {0.15f*wire}
Cw_upon_s3   upon_s3   vss {0.15f*wire}
Cw_dnen_s3   dnen_s3   vss {0.15f*wire}
Cw_dnonb_s3  dnonb_s3  vss {0.15f*wire}
Cw_gpo_s3    gpo_s3    vss {0.15f*wire}
Cw_gno_s3    gno_s3    vss {0.15f*wire}
Cw_gp_s3     gp_s3     vss {0.15f*wire}
Cw_gn_s3     gn_s3     vss {0.15f*wire}
Cw_upoff_s4  upoff_s4  vss {0.15f*wire}
Cw_upon_s4   upon_s4   vss {0.15f*wire}
Cw_dnen_s4   dnen_s4   vss {0.15f*wire}
Cw_dnonb_s4  dnonb_s4  vss {0.15f*wire}
Cw_gpo_s4    gpo_s4    vss {0.15f*wire}
Cw_gno_s4    gno_s4    vss {0.15f*wire}
Cw_gp_s4     gp_s4     vss {0.15f*wire}
Cw_gn_s4     gn_s4     vss {0.15f*wire}
Cw_upoff_s5  upoff_s5  vss {0.15f*wire}
Cw_upon_s5   upon_s5   vss {0.15f*wire}
Cw_dnen_s5   dnen_s5   vss {0.15f*wire}
Cw_dnonb_s5  dnonb_s5  vss {0.15f*wire}
Cw_gpo_s5    gpo_s5    vss {0.15f*wire}
Cw_gno_s5    gno_s5    vss {0.15f*wire}
Cw_gp_s5     gp_s5     vss {0.15f*wire}
Cw_gn_s5     gn_s5     vss {0.15f*wire}
Cw_upoff_s6  upoff_s6  vss {0.15f*wire}
Cw_upon_s6   upon_s6   vss {0.15f*wire}
Cw_dnen_s6   dnen_s6   vss {0.15f*wire}
Cw_dnonb_s6  dnonb_s6  vss {0.15f*wire}
Cw_gpo_s6    gpo_s6    vss {0.15f*wire}
Cw_gno_s6    gno_s6    vss {0.15f*wire}
Cw_gp_s6     gp_s6     vss {0.15f*wire}
Cw_gn_s6     gn_s6     vss {0.15f*wire}
Cw_upoff_s7  upoff_s7  vss {0.15f*wire}
Cw_upon_s7   upon_s7   vss {0.15f*wire}
Cw_dnen_s7   dnen_s7   vss {0.15f*wire}
Cw_dnonb_s7  dnonb_s7  vss {0.15f*wire}
Cw_gpo_s7    gpo_s7    vss {0.15f*wire}
Cw_gno_s7    gno_s7    vss {0.15f*wire}
Cw_gp_s7     gp_s7     vss {0.15f*wire}
Cw_gn_s7     gn_s7     vss {0.15f*wire}
Cw_upoff_b4  upoff_b4  vss {0.15f*wire}
Cw_upon_b4   upon_b4   vss {0.15f*wire}
Cw_dnen_b4   dnen_b4   vss {0.15f*wire}
Cw_dnonb_b4  dnonb_b4  vss {0.15f*wire}
Cw_gpo_b4    gpo_b4    vss {0.15f*wire}
Cw_gno_b4    gno_b4    vss {0.15f*wire}
Cw_gp_b4     gp_b4     vss {0.15f*wire}
Cw_gn_b4     gn_b4     vss {0.15f*wire}
Cw_upoff_m   upoff_m   vss {0.15f*wire}
Cw_upon_m    upon_m    vss {0.15f*wire}
Cw_dnen_m    dnen_m    vss {0.15f*wire}
Cw_dnonb_m   dnonb_m   vss {0.15f*wire}
Cw_gpo_m     gpo_m     vss {0.15f*wire}
Cw_gno_m     gno_m     vss {0.15f*wire}
Cw_gp_m      gp_m      vss {0.15f*wire}
Cw_gn_m      gn_m      vss {0.15f*wire}
Cw_up_b3     up_b3     vss {0.15f*wire}
Cw_dn_b3     dn_b3     vss {0.15f*wire}
Cw_ue_b3     ue_b3     vss {0.15f*wire}
Cw_de_b3     de_b3     vss {0.15f*wire}
Cw_up_b2     up_b2     vss {0.15f*wire}
Cw_dn_b2     dn_b2     vss {0.15f*wire}
Cw_ue_b2     ue_b2     vss {0.15f*wire}
Cw_de_b2     de_b2     vss {0.15f*wire}
Cw_up_b1     up_b1     vss {0.15f*wire}
Cw_dn_b1     dn_b1     vss {0.15f*wire}
Cw_ue_b1     ue_b1     vss {0.15f*wire}
Cw_de_b1     de_b1     vss {0.15f*wire}
Cw_up_b0     up_b0     vss {0.15f*wire}
Cw_dn_b0     dn_b0     vss {0.15f*wire}
Cw_ue_b0     ue_b0     vss {0.15f*wire}
Cw_de_b0     de_b0     vss {0.15f*wire}
.ends tx_replica
