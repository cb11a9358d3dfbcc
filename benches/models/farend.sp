* ============================================================================
* farend.sp  Far-end driver, replica and clock bench models
* ============================================================================
* Bench models of the far end, not part of the IP. The src pins take the lane
* bench's PWL levels (0 or vdd, 15 ps edges). Values are fixed and do not
* follow kr, kc or kl.

* ============================================================================
* Far-end data driver
* ============================================================================
* 50 ohm SST source. The neighbours use the same model with their own PWL.
* vmid and vss are not used here and keep the port order of farend_replica.

.subckt farend_tx src pad vmid vss
Rsrc  src  pad  50
.ends farend_tx

* ============================================================================
* Far-end replica
* ============================================================================
* Ideal copy of the far end's own contribution at its pad: the same source
* into a matched 50 ohm to vmid with the pad's 120 fF. The lane bench
* recovers our data as v(pad) - v(rep) + vmid at the far eye centre.

.subckt farend_replica src rep vmid vss
Rsrc  src   rep   50
Rterm rep   vmid  50
Cpad  rep   padx  120f
Rpads padx  vss   2
.ends farend_replica

* ============================================================================
* Forwarded clock driver
* ============================================================================
* Two 50 ohm sources driven with complementary 8 GHz levels. The bench
* launches them a quarter period (31.25 ps) after the far end's data edges.

.subckt farend_clock srcp srcn padp padn vss
Rsrcp srcp  padp  50
Rsrcn srcn  padn  50
.ends farend_clock
