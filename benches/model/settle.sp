fesduplex model bench: start state of the bias and forwarded-clock receiver
* ============================================================================
* settle.sp  Start state of rx_bias and rx_fwdclk
* ============================================================================
* Filled in by fesduplex/extract.py. The forwarded clock runs through 50 ohm
* sources onto the pads, and the run keeps its last 0.2 ns.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/models/channel.sp

Vdd      vdd      0        pwl(0 0 @RAMP@ {vdd})
Iref     vdd      iref     20u
@CLOCKS@
Rfcp     fcp      ckp      50
Rfcn     fcn      ckn      50
Xpadp    ckp      0        pad_esd
Xpadn    ckn      0        pad_esd
Xbias    iref vbn vdd 0 rx_bias
Xfwd     ckp ckn vbn ck8 ck8b vdd 0 rx_fwdclk

.options klu
.tran 1p @STOP@ @KEEP@ 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt all
quit
.endc
.end
