* ============================================================================
* rx_clkdly.sp  Sampling clock delay by a 6-bit code
* ============================================================================

.subckt rx_clkdly_dl a y vdd vss
Np       y      a      vdd    vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ small, about 5 ps a stage for the long bits
Nn       y      a      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ small, about 5 ps a stage for the long bits
.ends rx_clkdly_dl

.subckt rx_clkdly_inv a y vdd vss
Np       y      a      vdd    vdd  pmos_lvt  l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ rise and fall near equal at 0.7 V
Nn       y      a      vss    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ rise and fall near equal at 0.7 V
.ends rx_clkdly_inv

* Tristate inverter leg, enabled when en is high
.subckt rx_clkdly_leg a en enb y vdd vss
Npa      pm     a      vdd    vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ stacked pull-up matches the pull-down
Npe      y      enb    pm     vdd  pmos_lvt  l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ same size as Npa
Nne      y      en     nm     vss  nmos_lvt  l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ same size as Nna
Nna      nm     a      vss    vss  nmos_lvt  l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ stacked pull-down

Cw_pm    pm     vss    {0.15f*wire}
Cw_nm    nm     vss    {0.15f*wire}
.ends rx_clkdly_leg

* ----------------------------------------------------------------------------
* One delay path
* ----------------------------------------------------------------------------
* Bit k selects between a direct leg and a leg fed through a delay of
* 2^k steps, so the code adds binary weights of about 1.75 ps. Every stage
* inverts, and the path has an even count of inversions.

.subckt rx_clkdly_path in d0 d1 d2 d3 d4 d5 n0 n1 n2 n3 n4 n5 out vdd vss

* input buffer
Xbuf     in     c0     vdd    vss  rx_clkdly_inv

* bit 0, RC delay only. The Rdl values trim each bit to its binary weight at tt.
Rdl0     c0     s0     {3400*kr}
Xlega0   c0     n0     d0     c1     vdd    vss  rx_clkdly_leg
Xlegb0   s0     d0     n0     c1     vdd    vss  rx_clkdly_leg

* bit 1
Rdl1     c1     s1     {6300*kr}
Xlega1   c1     n1     d1     c2     vdd    vss  rx_clkdly_leg
Xlegb1   s1     d1     n1     c2     vdd    vss  rx_clkdly_leg

* bit 2
Rdl2     c2     s2     {13000*kr}
Xlega2   c2     n2     d2     c3     vdd    vss  rx_clkdly_leg
Xlegb2   s2     d2     n2     c3     vdd    vss  rx_clkdly_leg

* bit 3, one inverter pair
Xdl30    c3     t30    vdd    vss  rx_clkdly_dl
Xdl31    t30    t31    vdd    vss  rx_clkdly_dl
Rdl3     t31    s3     {4800*kr}
Xlega3   c3     n3     d3     c4     vdd    vss  rx_clkdly_leg
Xlegb3   s3     d3     n3     c4     vdd    vss  rx_clkdly_leg

* bit 4, two pairs
Xdl40    c4     t40    vdd    vss  rx_clkdly_dl
Xdl41    t40    t41    vdd    vss  rx_clkdly_dl
Xdl42    t41    t42    vdd    vss  rx_clkdly_dl
Xdl43    t42    t43    vdd    vss  rx_clkdly_dl
Rdl4     t43    s4     {17000*kr}
Xlega4   c4     n4     d4     c5     vdd    vss  rx_clkdly_leg
Xlegb4   s4     d4     n4     c5     vdd    vss  rx_clkdly_leg

* bit 5, four pairs
Xdl50    c5     t50    vdd    vss  rx_clkdly_dl
Xdl51    t50    t51    vdd    vss  rx_clkdly_dl
Xdl52    t51    t52    vdd    vss  rx_clkdly_dl
Xdl53    t52    t53    vdd    vss  rx_clkdly_dl
Xdl54    t53    t54    vdd    vss  rx_clkdly_dl
Xdl55    t54    t55    vdd    vss  rx_clkdly_dl
Xdl56    t55    t56    vdd    vss  rx_clkdly_dl
Xdl57    t56    t57    vdd    vss  rx_clkdly_dl
Rdl5     t57    s5     {40000*kr}
Xlega5   c5     n5     d5     out    vdd    vss  rx_clkdly_leg
Xlegb5   s5     d5     n5     out    vdd    vss  rx_clkdly_leg

* wire load
Cw_in    in     vss    {0.15f*wire}
Cw_out   out    vss    {0.15f*wire}
Cw_d0    d0     vss    {0.15f*wire}
Cw_d1    d1     vss    {0.15f*wire}
Cw_d2    d2     vss    {0.15f*wire}
Cw_d3    d3     vss    {0.15f*wire}
Cw_d4    d4     vss    {0.15f*wire}
Cw_d5    d5     vss    {0.15f*wire}
Cw_n0    n0     vss    {0.15f*wire}
Cw_n1    n1     vss    {0.15f*wire}
Cw_n2    n2     vss    {0.15f*wire}
Cw_n3    n3     vss    {0.15f*wire}
Cw_n4    n4     vss    {0.15f*wire}
Cw_n5    n5     vss    {0.15f*wire}
Cw_c0    c0     vss    {0.15f*wire}
Cw_c1    c1     vss    {0.15f*wire}
Cw_c2    c2     vss    {0.15f*wire}
Cw_c3    c3     vss    {0.15f*wire}
Cw_c4    c4     vss    {0.15f*wire}
Cw_c5    c5     vss    {0.15f*wire}
Cw_s0    s0     vss    {0.15f*wire}
Cw_s1    s1     vss    {0.15f*wire}
Cw_s2    s2     vss    {0.15f*wire}
Cw_s3    s3     vss    {0.15f*wire}
Cw_s4    s4     vss    {0.15f*wire}
Cw_s5    s5     vss    {0.15f*wire}
Cw_t30   t30    vss    {0.15f*wire}
Cw_t31   t31    vss    {0.15f*wire}
Cw_t40   t40    vss    {0.15f*wire}
Cw_t41   t41    vss    {0.15f*wire}
Cw_t42   t42    vss    {0.15f*wire}
Cw_t43   t43    vss    {0.15f*wire}
Cw_t50   t50    vss    {0.15f*wire}
Cw_t51   t51    vss    {0.15f*wire}
Cw_t52   t52    vss    {0.15f*wire}
Cw_t53   t53    vss    {0.15f*wire}
Cw_t54   t54    vss    {0.15f*wire}
Cw_t55   t55    vss    {0.15f*wire}
Cw_t56   t56    vss    {0.15f*wire}
Cw_t57   t57    vss    {0.15f*wire}
.ends rx_clkdly_path

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------

.subckt rx_clkdly ck8 ck8b dly0 dly1 dly2 dly3 dly4 dly5 cks cksb vdd vss

* code complements
Xcode0   dly0   dlyb0  vdd    vss  rx_clkdly_inv
Xcode1   dly1   dlyb1  vdd    vss  rx_clkdly_inv
Xcode2   dly2   dlyb2  vdd    vss  rx_clkdly_inv
Xcode3   dly3   dlyb3  vdd    vss  rx_clkdly_inv
Xcode4   dly4   dlyb4  vdd    vss  rx_clkdly_inv
Xcode5   dly5   dlyb5  vdd    vss  rx_clkdly_inv

* matched paths
Xpath    ck8    dly0 dly1 dly2 dly3 dly4 dly5 dlyb0 dlyb1 dlyb2 dlyb3 dlyb4 dlyb5 pre  vdd vss rx_clkdly_path
Xpathb   ck8b   dly0 dly1 dly2 dly3 dly4 dly5 dlyb0 dlyb1 dlyb2 dlyb3 dlyb4 dlyb5 preb vdd vss rx_clkdly_path

* cross-coupled keeper
Nkp      preb   pre    vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak, holds pre and preb complementary
Nkn      preb   pre    vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak, holds pre and preb complementary
Nkpb     pre    preb   vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak, holds pre and preb complementary
Nknb     pre    preb   vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak, holds pre and preb complementary

* clock drivers
Nop      cks    pre    vdd    vdd  pmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ 12 fF slicer, deserialiser and divider load
Non      cks    pre    vss    vss  nmos_lvt  l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ 12 fF slicer, deserialiser and divider load
Nopb     cksb   preb   vdd    vdd  pmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ 12 fF slicer, deserialiser and divider load
Nonb     cksb   preb   vss    vss  nmos_lvt  l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ 12 fF slicer, deserialiser and divider load

* wire load
Cw_ck8   ck8    vss    {0.15f*wire}
Cw_ck8b  ck8b   vss    {0.15f*wire}
Cw_dly0  dly0   vss    {0.15f*wire}
Cw_dly1  dly1   vss    {0.15f*wire}
Cw_dly2  dly2   vss    {0.15f*wire}
Cw_dly3  dly3   vss    {0.15f*wire}
Cw_dly4  dly4   vss    {0.15f*wire}
Cw_dly5  dly5   vss    {0.15f*wire}
Cw_dlyb0 dlyb0  vss    {0.15f*wire}
Cw_dlyb1 dlyb1  vss    {0.15f*wire}
Cw_dlyb2 dlyb2  vss    {0.15f*wire}
Cw_dlyb3 dlyb3  vss    {0.15f*wire}
Cw_dlyb4 dlyb4  vss    {0.15f*wire}
Cw_dlyb5 dlyb5  vss    {0.15f*wire}
Cw_pre   pre    vss    {0.15f*wire}
Cw_preb  preb   vss    {0.15f*wire}
Cw_cks   cks    vss    {0.15f*wire}
Cw_cksb  cksb   vss    {0.15f*wire}
.ends rx_clkdly
