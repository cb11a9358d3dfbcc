fesduplex model bench: own and far-end pulses through lane_tx and the channel
* ============================================================================
* pulses.sp  Own, echo and far-end pulses through lane_tx and the channel
* ============================================================================
* Filled in by benches/model/model.py.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/lane_tx.sp
.include @ROOT@/benches/models/channel.sp
.include @ROOT@/benches/models/farend.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The slice has no operating point at ss_cold, so the run starts from zero
* with the supply ramped and the bias nodes preset.
Vdd      vdd      0        pwl(0 0 @RAMP@ {vdd})
Vmid     vmid     0        pwl(0 0 @RAMP@ {vdd/2})
Iref     vdd      iref     20u

* ----------------------------------------------------------------------------
* TX clocks, words and replica code
* ----------------------------------------------------------------------------
@CLOCKS@
@WORDS@
@REPLICA@

* ----------------------------------------------------------------------------
* Slice
* ----------------------------------------------------------------------------
Xtx      d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0 p90 p180 p270
+        vdd vdd vdd vdd vdd vdd vdd vdd rep0 rep1 rep2 rep3 rep4 rep5
+        0 rquiet pad rep vdd 0 lane_tx
Xsub     pad rep subp subn vdd 0 rx_sub
Xamp     subp subn @PK@ vbn outp outn vdd 0 rx_amp
Xbias    iref vbn vdd 0 rx_bias

* The two slicers as the amplifier's load, as in the AC decks, so that the
* pulses at the subtractor match theirs
@LOADS@
Xloade   outp outn vdd 0 slicer_inputs
Xloado   outp outn vdd 0 slicer_inputs

* ----------------------------------------------------------------------------
* Channel, pads and far end
* ----------------------------------------------------------------------------
* The far end and the neighbours are quiet at the mid level, as in the lane.
* Where the far end sends a bit, it goes from there to vdd and back.
Xdata    nextn pad prevn nextf farpad prevf 0 channel_data
Xpadn    pad    0 pad_esd
Xpadf    farpad 0 pad_esd
Xpadnn   nextn  0 pad_esd
Xpadpn   prevn  0 pad_esd
Xpadnf   nextf  0 pad_esd
Xpadpf   prevf  0 pad_esd
@FAR@
Xfartx   farsrc farpad vmid 0 farend_tx
Xnntx    vmid nextn vmid 0 farend_tx
Xpntx    vmid prevn vmid 0 farend_tx
Xnftx    vmid nextf vmid 0 farend_tx
Xpftx    vmid prevf vmid 0 farend_tx

* ----------------------------------------------------------------------------
* Start state and analysis
* ----------------------------------------------------------------------------
@START@
.options klu
.tran 0.5p @STOP@ 0 2p uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata pulses.txt v(pad) v(subp) v(subn) v(farpad) v(xtx.dout)
quit
.endc
.end
