* ============================================================================
* rx_fwdclk.sp  Forwarded clock receiver with duty-cycle corrector
* ============================================================================

.subckt rx_fwdclk_inv a y vdd vss
Np       y      a      vdd    vdd  pmos_lvt  l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ rise and fall near equal at 0.7 V
Nn       y      a      vss    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ rise and fall near equal at 0.7 V
.ends rx_fwdclk_inv

.subckt rx_fwdclk ckp ckn vbn ck8 ck8b vdd vss

* ----------------------------------------------------------------------------
* Termination and level shift
* ----------------------------------------------------------------------------

* V_M, sized for the 77 uA that the shift resistors feed into it
Rvm1     vdd    vm     {5550*kr}
Rvm2     vm     vss    {2500*kr}
Cvm      vm     xvm    {1p*kc}
Rvms     xvm    vss    2

* 50 ohm to V_M on each wire
Rtp      ckp    vm     {50*kr}
Rtn      ckn    vm     {50*kr}

* DC-coupled shift to about 0.47 V, gain 0.57
Rdp      ckp    gp     {3000*kr}
Rup      vdd    gp     {4000*kr}
Rdn      ckn    gn     {3000*kr}
Run      vdd    gn     {4000*kr}

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

Nip      on     gp     tail   vss  nmos_slvt l=21n nfin=8 nf=2 asej=1.426e-14 adej=1.426e-14 psej=564n pdej=564n  $ slvt keeps the tail above 0.2 V
Nin      op     gn     tail   vss  nmos_slvt l=21n nfin=8 nf=2 asej=1.426e-14 adej=1.426e-14 psej=564n pdej=564n  $ matched to Nip
Ntl      tail   vbn    vss    vss  nmos_lvt  l=21n nfin=8 nf=10 asej=7.128e-14 adej=7.128e-14 psej=2820n pdej=2820n  $ 200 uA at 2.5 uA a fin
Rlp      vdd    op     {3000*kr}
Rln      vdd    on     {3000*kr}

* ----------------------------------------------------------------------------
* CMOS conversion
* ----------------------------------------------------------------------------

* Strong pull-up lifts the trip towards the middle of op and on, which sits
* near 0.44 V at kr = 0.85 and 0.37 V at kr = 1.15.
Ncp      x      op     vdd    vdd  pmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ full x swing with the CML high at ss, kr 0.85
Ncn      x      op     vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ trip near the CML mid level
Ncpb     xb     on     vdd    vdd  pmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ matched to Ncp
Ncnb     xb     on     vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ matched to Ncn

* buffer chains
Xa1      x      y      vdd    vss  rx_fwdclk_inv
Xa2      y      z      vdd    vss  rx_fwdclk_inv
Xa3      z      ck8    vdd    vss  rx_fwdclk_inv
Xb1      xb     yb     vdd    vss  rx_fwdclk_inv
Xb2      yb     zb     vdd    vss  rx_fwdclk_inv
Xb3      zb     ck8b   vdd    vss  rx_fwdclk_inv

* The differential corrector cannot see a duty error common to both chains,
* so strong keepers pull the two chains onto one crossing time. The y pair
* is kept weaker than the chain. When it can hold y against a weak x edge,
* one edge in three is lost, and the corrector's ripple at the divided rate
* then keeps the chains divided.
Nkpy     yb     y      vdd    vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ averages the chains, yields to one strong edge
Nkny     yb     y      vss    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ averages the chains, yields to one strong edge
Nkpyb    y      yb     vdd    vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ averages the chains, yields to one strong edge
Nknyb    y      yb     vss    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ averages the chains, yields to one strong edge
Nkpz     zb     z      vdd    vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ as strong as the chain, sets the crossing
Nknz     zb     z      vss    vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ as strong as the chain, sets the crossing
Nkpzb    z      zb     vdd    vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ as strong as the chain, sets the crossing
Nknzb    z      zb     vss    vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ as strong as the chain, sets the crossing

* ----------------------------------------------------------------------------
* Duty-cycle corrector
* ----------------------------------------------------------------------------

* averages, lifted to 0.44 V for the preamplifier
Rfa      ck8    fa     {40k*kr}
Rfua     vdd    fa     {120k*kr}
Cfa      fa     xfa    {70f*kc}
Rfas     xfa    vss    2
Rfb      ck8b   fb     {40k*kr}
Rfub     vdd    fb     {120k*kr}
Cfb      fb     xfb    {70f*kc}
Rfbs     xfb    vss    2

* preamplifier
Nea      ea     fa     et     vss  nmos_slvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ 5 uA, gain near 7 with 50 k
Neb      eb     fb     et     vss  nmos_slvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ matched to Nea
Net      et     vbn    vss    vss  nmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ 10 uA
Rea      vdd    ea     {50k*kr}
Reb      vdd    eb     {50k*kr}

* Correction pair, drawing from the shift nodes. The 40 uA tail limits the
* correction to about 70 mV, below the static clock input, so the loop
* cannot hold the chain at mid rail when the clock stops.
Nda      gp     eb     dt     vss  nmos_slvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ 20 uA each side at balance
Ndb      gn     ea     dt     vss  nmos_slvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ matched to Nda
Ndt      dt     vbn    vss    vss  nmos_lvt  l=21n nfin=16 asej=1.426e-14 adej=1.426e-14 psej=498n pdej=498n  $ 40 uA sets the correction range

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw_ckp   ckp    vss    {0.15f*wire}
Cw_ckn   ckn    vss    {0.15f*wire}
Cw_vbn   vbn    vss    {0.15f*wire}
Cw_ck8   ck8    vss    {0.15f*wire}
Cw_ck8b  ck8b   vss    {0.15f*wire}
Cw_vm    vm     vss    {0.15f*wire}
Cw_xvm   xvm    vss    {0.15f*wire}
Cw_gp    gp     vss    {0.15f*wire}
Cw_gn    gn     vss    {0.15f*wire}
Cw_op    op     vss    {0.15f*wire}
Cw_on    on     vss    {0.15f*wire}
Cw_tail  tail   vss    {0.15f*wire}
Cw_x     x      vss    {0.15f*wire}
Cw_xb    xb     vss    {0.15f*wire}
Cw_y     y      vss    {0.15f*wire}
Cw_yb    yb     vss    {0.15f*wire}
Cw_z     z      vss    {0.15f*wire}
Cw_zb    zb     vss    {0.15f*wire}
Cw_fa    fa     vss    {0.15f*wire}
Cw_fb    fb     vss    {0.15f*wire}
Cw_xfa   xfa    vss    {0.15f*wire}
Cw_xfb   xfb    vss    {0.15f*wire}
Cw_ea    ea     vss    {0.15f*wire}
Cw_eb    eb     vss    {0.15f*wire}
Cw_et    et     vss    {0.15f*wire}
Cw_dt    dt     vss    {0.15f*wire}
.ends rx_fwdclk
