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
* into a copy of the channel whose near end is a quiet, matched 50 ohm to
* vmid with its pad. The copy carries the line resistance, so the skin and
* DC tail of the far end's own signal cancel too. The lane bench recovers
* our data as v(pad) - v(rep) at the far eye centre.

.subckt farend_replica src rep vmid vss
Rsrc   src   rep   50
Xline  an    near  bn    af    rep   bf    vss  channel_data
Rnear  near  vmid  50
Ran    an    vmid  50
Rbn    bn    vmid  50
Raf    af    vmid  50
Rbf    bf    vmid  50
Xpadn  near  vss   pad_esd
Xpadf  rep   vss   pad_esd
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
