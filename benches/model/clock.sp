fesduplex model bench: even slicer clock against the far end's data launch
* ============================================================================
* clock.sp  Forwarded clock to cks through the channel at several dly codes
* ============================================================================
* Filled in by benches/model/model.py. The far end launches its clock pair a
* quarter of the 8 GHz period after its data. The dly code steps through its
* values during the run, and the clock stops after the last one. The slicers
* and the divider load cks and cksb, and the deserialiser is stood in for by
* its clock inputs.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/models/channel.sp
.include @ROOT@/benches/models/farend.sp

* ----------------------------------------------------------------------------
* Supplies and forwarded clock
* ----------------------------------------------------------------------------
Vdd      vdd      0        pwl(0 0 @RAMP@ {vdd})
Iref     vdd      iref     20u
@CLOCKS@
Xfarclk  farclkp farclkn farckp farckn 0 farend_clock
Xclock   ckp ckn farckp farckn 0 channel_clock
Xpadp    ckp      0        pad_esd
Xpadn    ckn      0        pad_esd
Xpadfp   farckp   0        pad_esd
Xpadfn   farckn   0        pad_esd

* ----------------------------------------------------------------------------
* Clock path and its loads
* ----------------------------------------------------------------------------
@CODES@
Xbias    iref vbn vdd 0 rx_bias
Xfwd     ckp ckn vbn ck8 ck8b vdd 0 rx_fwdclk
Xdly     ck8 ck8b @DLY@ cks cksb vdd 0 rx_clkdly
Xdiv     cks cksb ck4 ck4b ck2 ck2b vdd 0 rx_clkdiv
@LOADS@
Xdes     cks cksb vdd 0 deser_clocks
Xeven    inp inn cks 0 0 0 0 0 0 0 de deb vdd 0 rx_slicer
Xodd     inp inn cksb 0 0 0 0 0 0 0 do dob vdd 0 rx_slicer
Vinp     inp_s    0        @INP@
Vinn     inn_s    0        @INN@
Rinp     inp_s    inp      800
Rinn     inn_s    inn      800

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
wrdata clock.txt v(cks) v(cksb) v(ckp) v(ckn)
quit
.endc
.end
