* ============================================================================
* loads.sp  Stand-in loads of the model bench's decks
* ============================================================================

* The real rx_slicer has no operating point with its clock held (its latch
* and trim nodes have no unique DC state), so the decks load the amplifier
* with the slicers' input devices instead: both slicers' nfin=8 gates on
* each output, their common source held where it sits while they decide.
.subckt slicer_inputs inp inn vdd vss
Nep      vdd   inp   tl    vss  nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n
Nen      vdd   inn   tl    vss  nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n
Nop      vdd   inp   tl    vss  nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n
Non      vdd   inn   tl    vss  nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n
Vtl      tl    vss   0.15
.ends slicer_inputs

* The deserialiser takes cks and cksb each into one inverter of two fins,
* which drives a second one. That is its whole load on the slicer clocks.
.subckt deser_clocks cks cksb vdd vss
Nap      a1    cks   vdd   vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Nan      a1    cks   vss   vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Nbp      a2    a1    vdd   vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Nbn      a2    a1    vss   vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Ncp      b1    cksb  vdd   vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Ncn      b1    cksb  vss   vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Ndp      b2    b1    vdd   vdd  pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Ndn      b2    b1    vss   vss  nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
Cw_a1    a1    vss   {0.15f*wire}
Cw_a2    a2    vss   {0.15f*wire}
Cw_b1    b1    vss   {0.15f*wire}
Cw_b2    b2    vss   {0.15f*wire}
.ends deser_clocks
