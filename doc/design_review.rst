.. ============================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ============================================================================

=========================
fesduplex-lane: Review
=========================

1. Findings on the plan
=======================

The plan was reviewed against the specification before design work. Each
finding below gives the failing case, its severity, the fix taken into the
plan, and the test or run that covers it now. A run that is not built yet is
named and marked so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The deserialiser's clocks move with the even slicer's own output, whose
       delay depends on input size, so the shared sampling window falls to
       2 to 9 ps at ss.
     - high
     - rx_deser retimes the even stream on cksb and samples both streams on
       ck4 edges half a ck8 period from every transition.
     - ``make bench-deser`` at tt: real slicers at 10 mV and 250 mV, bit
       order right and 26.4 ps of margin (datasheet, section 4.4). The
       ss_cold and ff_cold runs are not made yet.
   * - 2
     - Echo alignment and trim run on uncancelled slicer offsets, so the trim
       settles where residual equals offset.
     - high
     - Offset trim is the first training step. vos has sign and six bits,
       at least ±130 mV.
     - vos range and step in ``make bench-deser`` at tt. The logic bench case
       with ±30 mV of model offset and the mismatch run are not built yet.
   * - 3
     - A peaking search that rewards gain keeps a code that misses 14 GHz.
     - high
     - The tail is switched with pk so that gain is held. R_L·C_L is sized so
       that every code meets the amplifier rows at both slow corners.
     - ``make bench-amp`` at tt: gain held within 1.6 dB, bandwidth 20.8 GHz
       or more and ripple 0.79 ps or less at every pk code (datasheet,
       section 4.3). The model bench rows are not built yet.
   * - 4
     - The clock path cannot track the data path over corners.
     - high
     - rx_clkdly delays ck8 by a six-bit code.
     - ``make bench-clock`` at tt: delay of all 64 codes, monotonic over
       125 ps. The lane bench prints the sampling margin. The logic bench
       case is not built yet.
   * - 5
     - ck8's duty cycle follows an untrimmed single-ended offset.
     - medium
     - The forwarded clock is differential and rx_fwdclk holds ck8's duty
       cycle with a continuous corrector.
     - ``make bench-clock`` at tt: ck8 duty error 1.06 ps. The mismatch run
       and the ss_cold and ff_cold runs are not made yet.
   * - 6
     - The echo budget was sized from one edge, but peak-to-peak covers both
       polarities.
     - high
     - Every echo term is budgeted peak-to-peak. The own edge is held at
       24 ps or slower at ss and the replica's skew at 0.5 ps or less.
     - The lane bench prints echo_pct, the pad swing and the replica skew at
       every corner. The row is unmet at ss (datasheet, section 6). The split
       of the residual into main cursor, reflection and tail needs the model
       and is not built yet.
   * - 7
     - Training steps cannot fail and the two ends are not coordinated.
     - medium
     - Guarded echo trim, a peaking search that can fail, and a
       leader/follower bit with fixed slots.
     - Not built yet: the logic bench cases (a), (b) and (c).
   * - 8
     - The planted driver fault (a segment resistor a decade low) would not
       be caught.
     - medium
     - The planted slip is the segment resistor a decade high.
     - ``tests/faults/driver_segment_resistor.patch`` drops the return loss to
       2.3 dB at ss_hot. Its [[fault]] entry is not in the sign-off configuration,
       because the planted copy's AC operating point at ss_cold stalled
       (``signoff/pending``).
   * - 9
     - CI time on two cores and the lane's time-out.
     - medium
     - The lane is timed at ss_cold on one core before its bit count and
       time-out are fixed.
     - The lane at ss_cold on one core took 1384 CPU seconds (datasheet,
       section 7), so the lane bench's ``minutes`` is 45.
   * - 10
     - The reference's design point belongs to the other R_L–L_p order, so
       sizing from equation (1) misses 14 GHz by about half.
     - high
     - R_L·C_L is sized from equation (2), and the amplifier bench reports
       C_p/C_L and m at every code against both equations.
     - ``make bench-amp`` at tt. The model's fit is not built yet.

2. Cases from the second reading
================================

The cases below were found by reading the plan, without simulation. Each is
given with what holds for the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Case
     - Status
     - Rule or run
   * - 1
     - The two ends count training slots from their own start, so one end
       can trim while the other transmits, and the end that finishes first
       leaves the other's PRBS check without data.
     - not built yet (listed)
     - Each slot is entered only when both ends have signalled ready, and
       PRBS stays on until both ends report done.
   * - 2
     - Echo alignment and trim run before a sampling phase is chosen, so at
       some power-up phases the echo's own edge falls on the sampling instant.
     - not built yet (listed)
     - Step 3 scans dly for the centre of the own echo eye and holds it
       through step 4.
   * - 3
     - Codes frozen at one temperature or supply drift away at another.
     - still open (listed)
     - The lane bench already runs every corner with one set of codes chosen
       at tt. The cross-corner run with trained codes needs training.
   * - 4
     - Mission words arrive rotated by an unknown number of bits.
     - not built yet (listed)
     - A marker word after step 8 sets a per-lane 16-bit rotator, and the
       logic bench compares mission words.
   * - 5
     - The eye is judged at one arbitrary phase between our data and the far
       end's.
     - still open (listed)
     - The model sweeps our data phase over 1 UI and the transistor lane
       runs at the worst phase found.
   * - 6
     - The dly range reaches an eye centre but not both edges of one eye.
     - still open (listed)
     - rx_clkdly spans 125 ps (2 UI) at tt, but its steps at bit 3 are
       4.1 ps and the range at the other corners is not measured. Step 6
       must fail unless both edges of one eye are found.
