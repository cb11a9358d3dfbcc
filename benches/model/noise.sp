fesduplex model bench: front-end noise at the slicer input
* ============================================================================
* noise.sp  Front-end noise at the slicer input over the pk codes
* ============================================================================
* Filled in by benches/model/model.py. Our driver holds din low and the
* replica holds its complement at code 32. The line is its 50 ohm
* characteristic impedance to the far end's mid level, which is what the pad
* sees over the band where the front end's noise lies.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/models/channel.sp

* ----------------------------------------------------------------------------
* Supplies and static inputs
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vmid     vmid     0        {vdd/2}
Iref     vdd      iref     20u
Vdin     din_s    0        dc 0 ac 1
Rdin     din_s    din      50
Vdinb    dinb_s   0        {vdd}
Rdinb    dinb_s   dinb     50
Vpk0     pk0      0        0
Vpk1     pk1      0        0
Vpk2     pk2      0        0
Vpk3     pk3      0        0

* ----------------------------------------------------------------------------
* Driver, replica, pad and receive front end
* ----------------------------------------------------------------------------
Xdrv     din vdd vdd vdd vdd vdd vdd vdd vdd 0 pad vdd 0 tx_driver
Xrep     dinb 0 0 0 0 0 vdd 0 rep vdd 0 tx_replica
Xpad     pad 0 pad_esd
Rline    pad vmid 50
Xsub     pad rep subp subn vdd 0 rx_sub
Xamp     subp subn pk0 pk1 pk2 pk3 vbn outp outn vdd 0 rx_amp
Xbias    iref vbn vdd 0 rx_bias

* The two slicers as the amplifier's load, as in front.sp
@LOADS@
Xloade   outp outn vdd 0 slicer_inputs
Xloado   outp outn vdd 0 slicer_inputs

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
@START@
.options noopiter
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
@CONTROL@
quit
.endc
.end
