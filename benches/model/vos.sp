fesduplex model bench: rx_slicer thresholds at a few vos codes
* ============================================================================
* vos.sp  rx_slicer thresholds at a few vos codes
* ============================================================================
* Filled in by benches/model/model.py, one slicer a probe. Each input comes
* through the amplifier's load resistance at the amplifier's output common
* mode, and each output drives a deserialiser input latch's inverter.

.include @HEADER@
.include @NETLIST@

Vdd      vdd      0        {vdd}
@CLOCK@

@COPIES@

* The first decision comes before the idle side of the trim has settled from
* the zero start, so the second one is read.
.options klu
.tran 0.5p @STOP@ 0 2p uic
@MEASURES@
.end
