fesduplex model bench: far-end and crosstalk paths, AC
* ============================================================================
* front.sp  Far-end and crosstalk paths with our driver holding a level
* ============================================================================
* Filled in by benches/model/model.py. Our driver holds din low and the
* replica holds its complement at code 32, so the pad sees the driver's own
* output resistance. The far end and the neighbours are quiet at the mid
* level, and each takes its turn as the AC source.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/models/channel.sp
.include @ROOT@/benches/models/farend.sp

* ----------------------------------------------------------------------------
* Supplies and static inputs
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vmid     vmid     0        {vdd/2}
Iref     vdd      iref     20u
Vdin     din_s    0        0
Rdin     din_s    din      50
Vdinb    dinb_s   0        {vdd}
Rdinb    dinb_s   dinb     50

* ----------------------------------------------------------------------------
* Driver, replica and receive front end
* ----------------------------------------------------------------------------
Xdrv     din vdd vdd vdd vdd vdd vdd vdd vdd 0 pad vdd 0 tx_driver
Xrep     dinb 0 0 0 0 0 vdd 0 rep vdd 0 tx_replica
Xsub     pad rep subp subn vdd 0 rx_sub
Xamp     subp subn @PK@ vbn outp outn vdd 0 rx_amp
Xbias    iref vbn vdd 0 rx_bias

* The two slicers as the amplifier's load: rx_slicer's input devices only,
* because the whole slicer has no operating point with its clock held.
@LOADS@
Xloade   outp outn vdd 0 slicer_inputs
Xloado   outp outn vdd 0 slicer_inputs

* ----------------------------------------------------------------------------
* Channel, pads, far end and neighbours
* ----------------------------------------------------------------------------
Xdata    nextn pad prevn nextf farpad prevf 0 channel_data
Xpadn    pad    0 pad_esd
Xpadf    farpad 0 pad_esd
Xpadnn   nextn  0 pad_esd
Xpadpn   prevn  0 pad_esd
Xpadnf   nextf  0 pad_esd
Xpadpf   prevf  0 pad_esd
Vfar     farsrc   0        dc {vdd/2} ac 0
Vnn      nnsrc    0        dc {vdd/2} ac 0
Vnf      nfsrc    0        dc {vdd/2} ac 0
Xfartx   farsrc farpad vmid 0 farend_tx
Xfarrep  farsrc farrep vmid 0 farend_replica
Xnntx    nnsrc nextn vmid 0 farend_tx
Xnftx    nfsrc nextf vmid 0 farend_tx
Xpntx    vmid prevn vmid 0 farend_tx
Xpftx    vmid prevf vmid 0 farend_tx

* ----------------------------------------------------------------------------
* Operating point and analyses
* ----------------------------------------------------------------------------
@START@
.options klu noopiter
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
@CONTROL@
quit
.endc
.end
