* ============================================================================
* rx_bias.sp  Tail bias from the 20 uA reference
* ============================================================================

.subckt rx_bias iref vbn vdd vss

* reference diode
Nref     iref   iref   vss    vss  nmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ 2.5 uA a fin, the tails' density

* vbn filter
* The clock input stage's tail kicks vbn at 16 GHz, so vbn is decoupled
* and held off the diode by a resistor. No DC current flows in Rflt.
Rflt     iref   vbn    {2000*kr}
Cdec     vbn    dec    {200f*kc}
Rdecs    dec    vss    2

* wire load
Cw_iref  iref   vss    {0.15f*wire}
Cw_vbn   vbn    vss    {0.15f*wire}
Cw_dec   dec    vss    {0.15f*wire}
.ends rx_bias
