fesduplex model bench: rx_amp large-signal transfer at every pk code
* ============================================================================
* transfer.sp  rx_amp DC transfer at every pk code
* ============================================================================
* Filled in by benches/model/model.py with one copy a pk code, each with its
* own rx_bias and rx_sub as in amp.sp. The pad is swept over the supply
* with the replica input held at mid level, and the figure is outp - outn
* against subp - subn.

.include @HEADER@
.include @NETLIST@

Vdd      vdd      0        {vdd}
Vpad     padsrc   0        dc {vdd/2}
Vrep     repsrc   0        dc {vdd/2}

* Slicer input devices as the load, as in amp.sp
@LOADS@

@COPIES@

* Same start as amp.sp: the first Newton matrix is singular at internal
* nodes of the BSIM-CMG devices.
.options klu noopiter
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc Vpad @START@ @STOP@ @STEP@
@DIFFERENCES@
quit
.endc
.end
