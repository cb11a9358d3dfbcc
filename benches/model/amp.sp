fesduplex model bench: rx_amp AC at every pk code
* ============================================================================
* amp.sp  rx_amp AC at every pk code, one copy a code
* ============================================================================
* Filled in by benches/model/model.py. Each copy has its own rx_bias and
* rx_sub. The pad and replica inputs sit at the mid level that the lane's
* data averages to, and the 25 ohm and 200 ohm feeds are the line with our
* driver and the quarter-scale replica. They set the level at subp and subn
* but not the gain from there to the outputs, which is the figure.

.include @HEADER@
.include @NETLIST@

Vdd      vdd      0        {vdd}
Vpad     padsrc   0        dc {vdd/2} ac 1
Vrep     repsrc   0        dc {vdd/2}

* The two slicers on each copy are rx_slicer's input devices only, because the
* whole slicer has no operating point with its clock held.
@LOADS@

@COPIES@

* The first Newton matrix is singular at internal nodes of the BSIM-CMG
* devices, so the operating point goes straight to gmin stepping.
.options klu noopiter
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
@PRINT@
ac lin @POINTS@ @STEP@ @STOP@
@RATIOS@
quit
.endc
.end
