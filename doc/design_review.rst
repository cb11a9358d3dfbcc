.. ============================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ============================================================================

=========================
fesduplex-lane: Review
=========================

1. Findings on the plan
=======================

The plan was reviewed against the specification before design work, and the
first lane was reviewed again from its netlists and sign-off figures. Each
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
     - ``make bench-deser`` at tt, ss_cold and ff_cold: real slicers at their
       smallest and largest input, bit order right (datasheet, section 6.4).
   * - 2
     - Echo alignment and trim run on uncancelled slicer offsets, so the trim
       settles where residual equals offset.
     - high
     - Offset trim is the first training step, with every source quiet.
       vos has sign and six bits. The model carries amplifier and slicer
       offsets.
     - Logic bench case ``slicer_offsets_30mv`` (±30 mV of model offset,
       vos at the toggle point, residual echo after trim). The 20-seed
       mismatch run in the model bench at tt (``offset_3sigma_mv``). The vos
       range is ±85 to ±121 mV against the plan's ±130 mV
       (``signoff/pending``, row vos_range).
   * - 3
     - A peaking search that rewards gain keeps a code that misses 14 GHz.
     - high
     - The tail is switched with pk so that gain is held, R_L·C_L meets the
       amplifier rows at every code at both slow corners, and the search
       keeps the tallest error-free eye.
     - ``make bench-amp`` at every corner and every pk code (datasheet,
       section 6.3). The model bench prints the amplifier rows at the code
       that training chose. Logic bench cases ``eye_growing_with_pk`` and
       ``eye_over_vos_range``.
   * - 4
     - The clock path cannot track the data path over corners.
     - high
     - rx_clkdly delays ck8 by a seven-bit code, and training scans the phase
       for both edges of one eye and keeps the centre.
     - ``make bench-clock`` at every corner: range, largest step and
       monotonicity over all 128 codes (datasheet, section 6.5). Logic bench
       cases ``clock_offset_tt_started_together``,
       ``clock_offset_ss_far_500_words_later`` and
       ``clock_offset_ff_near_5000_words_later`` with the clock-to-data offset
       of each corner in the model. The lane bench runs at the trained dly.
   * - 5
     - ck8's duty cycle follows an untrimmed single-ended offset.
     - medium
     - The forwarded clock is differential and rx_fwdclk holds ck8's duty
       cycle with a continuous corrector.
     - ``make bench-clock`` at every corner with the lane's pad and ESD load.
       ``make mismatch-timing``, 20 seeds at tt: ck8's duty error is 7.0 ps
       at 3σ against 2.5 ps, unmet (datasheet, section 8.6, and
       ``signoff/pending``, row fwdclk_duty_mismatch). ``make crossed``: no
       clock at xs_cold_klo and 4.59 ps at xs_cold_hv (row crossed_fwdclk).
   * - 6
     - The echo budget was sized from one edge, but peak-to-peak covers both
       polarities.
     - high
     - Every echo term is budgeted peak-to-peak. The own edge is held at
       24 ps or slower at ss and the replica is built from copies of the
       driver's segments.
     - The lane bench prints echo_pct, the pad swing, the replica skew and
       our edge at every corner, and the model bench prints the echo split
       into main cursor, reflection and tail.
   * - 7
     - Training steps cannot fail and the two ends are not coordinated.
     - medium
     - Guarded echo trim, a peaking search that can fail, a sideband
       handshake before every slot and a failure code for each step.
     - Logic bench cases ``far_end_live_in_trim`` (a), the three
       ``clock_offset`` cases with the ends started 0, 500 and 5000 words
       apart (b), and ``far_end_dead`` and ``replica_too_weak`` (c), each
       ending in mission mode or its failure code before its time-out.
   * - 8
     - The planted driver fault (a segment resistor a decade low) would not
       be caught.
     - medium
     - The planted slip is the segment resistor a decade high.
     - ``tests/faults/driver_segment_resistor.patch`` against the
       return_loss row, a [[fault]] of the sign-off configuration.
   * - 9
     - CI time on two cores and the lane's time-out.
     - medium
     - The lane bench simulates only the bits its rows need, as two decks
       side by side, and its minutes come from its slowest corner with room
       for a host 1.5 times slower.
     - CPU time of each bench and CI's wall time in the datasheet,
       section 11.
   * - 10
     - The reference's design point belongs to the other R_L–L_p order, so
       sizing from equation (1) misses 14 GHz by about half.
     - high
     - R_L·C_L is sized from equation (2), and the amplifier bench reports
       C_p/C_L and m at every code against both equations.
     - ``make bench-amp`` at every corner.
   * - 11
     - The replica's timing rests on resistors fitted at tt, so it is 3.7 to
       7.4 ps off the pad at the other corners.
     - high
     - One replica leg for each driver segment, each a copy of that
       segment's pre-driver and gate network with the same wire load. No
       resistor sets a delay.
     - ``make bench-hybrid`` at every corner: replica against pad on both
       polarities and at rep codes 0, 32 and 63 (datasheet, section 6.2).
       The echo_residual row. ``make crossed``: 1.51 ps at xf_cold_khi and
       −1.02 ps at xs_hot_klo (row crossed_replica_skew). ``make
       mismatch-timing``: 1.79 ps at 3σ against 0.5 ps (row
       replica_skew_mismatch, datasheet, section 8.6).
   * - 12
     - Our edge settles over more than a UI at the slow corners, so the far
       end cannot read us.
     - high
     - Pre-drivers of FinFET stages only, and segment resistors that carry
       most of the 400 Ω.
     - ``make bench-hybrid`` at every corner (20–80% time and settling). The
       lane bench prints the far end's eye and our edge's settling at every
       corner. The PRBS rows. ``make crossed`` at the five crossed corners
       (datasheet, section 8.4), where the slow process's edge reaches
       22.4 ps (row crossed_pad_edge).
   * - 13
     - The replica trim could only add strength.
     - high
     - Fixed legs at 3/16 of the driver and trim legs adding up to 1/8, so
       code 32 is the quarter scale.
     - ``make bench-hybrid`` at every corner. The trained rep by corner in the
       datasheet, section 5.2. ``make crossed``: trim lands at rep 23 to 42 at
       the crossed corners, away from both ends.
   * - 14
     - A marker sent inside the PRBS slot breaks the re-centring.
     - high
     - Word alignment is step 9, entered on the handshake, with each step's
       pattern held until both ends show the next step.
     - Logic bench, the three ``clock_offset`` cases with the ends started 0,
       500 and 5000 words apart.
   * - 15
     - A 16-bit rotation cannot undo a bit offset.
     - high
     - The aligner takes 16 of the 32 bits of the previous and current words.
     - Logic bench case ``word_offsets_all_sixteen``, a non-repeating word
       pattern compared word by word at each offset.
   * - 16
     - The lane bench's serial chain alone runs past the CI aim.
     - medium
     - The model picks the phase and training runs once. The decks carry
       only the bits the rows need, side by side.
     - CPU time of each bench and CI's wall time in the datasheet,
       section 11.
   * - 17
     - A reset of one end during training strands the other.
     - medium
     - An end that sees the far end at step 0 or 1 while past step 1 returns
       to step 1.
     - Logic bench cases ``far_reset_in_peaking_search`` and
       ``near_reset_in_phase_scan``.
   * - 18
     - Six dly bits cannot reach 2 UI at 2 ps steps.
     - medium
     - dly has seven bits.
     - ``make bench-clock`` at every corner, range and largest step (row
       dly_range of ``signoff/pending`` at ff_cold). ``make crossed``, codes 0
       to 8 at the crossed corners, largest step 1.11 to 1.67 ps.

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
     - built
     - Each slot is entered on a two-way ready and done handshake. Logic
       bench, the three ``clock_offset`` cases (ends started 0, 500 and 5000
       words apart) and ``far_end_live_in_trim``.
   * - 2
     - Echo alignment and trim run before a sampling phase is chosen, so at
       some power-up phases the echo's own edge falls on the sampling instant.
     - built
     - Step 3 scans dly for the centre of the own echo eye and holds it
       through step 4. Logic bench, the dly check of every
       ``clock_offset`` case. Model test ``test_echo_centre_dly``.
   * - 3
     - Codes frozen at one temperature or supply drift away at another.
     - built
     - The leader re-centres the sampling phase in mission mode on its timer
       (2^20 words at reset) or on command, and both ends run the phase scan
       and word alignment again (steps 12 and 13) with rep, pk and vos kept.
       Logic bench cases ``drift_late_recentred_by_timer``,
       ``drift_early_recentred_by_command``, ``recentre_without_far_end`` and
       ``far_reset_in_recentre``.
       ``tb/train.py --drift`` gives the re-centred codes on another corner's
       Parameters. ``make drift`` gives the model's shift and margin for
       ss_cold's codes at ss_hot and the reverse and tt's at VDD ±5 %, and
       the transistor lane at ss_hot ran with ss_cold's codes (1 error,
       4.1 ps margin) and with the re-centred codes (no error, 26.7 ps)
       (datasheet, section 8.3).
   * - 4
     - Mission words arrive rotated by an unknown number of bits.
     - built
     - A marker word in step 9 sets the aligner's offset. Logic bench case
       ``word_offsets_all_sixteen``.
   * - 5
     - The eye is judged at one arbitrary phase between our data and the far
       end's.
     - built
     - The model bench sweeps our data's phase over 1 UI in steps of 1/16 UI
       at every corner for both directions and prints the worst eye of each
       (rows sweep_*), and the transistor lane at every corner runs at the
       phase worst for the smaller eye, so its rows are judged there
       (datasheet, section 8.2, from the sign-off run). A second phase in
       the transistor lane is not run.
   * - 6
     - The dly range reaches an eye centre but not both edges of one eye.
     - built
     - Step 6 keeps a centre only between two edges of one eye and otherwise
       ends in its failure code (rtl/train_seq.sv). The logic bench checks the
       final dly against the model's eye centres in every ``clock_offset``
       case. Logic bench case ``phase_scan_one_edge`` gives a lane whose
       dly range spans about one UI with the closed stretch between two
       eyes inside it, and checks that step 6 ends in its failure code (0x62)
       before its time-out. ``make bench-clock`` measures range and step at
       every corner.

3. Findings on the first lane
=============================

The first lane was read again from its netlists, its sign-off figures and
its waveforms, and the plan was fixed. The findings are given below, each
with the work that covers it. Three packages of work follow from them: the
sign-off in CI (findings 26, 27 and 30), the receive timing (rx_deser,
rx_clkdiv, rx_clkdly, rx_fwdclk and the model's sampling instants) and the
replica timing and bias (tx_replica's rsk, rx_bias, operating points, the
lane's figures and the model's inputs). Findings 31 to 35 belong to the
20 Gb/s mode. A row marked not run yet has no run or test behind it, and
its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - rx_deser's even retimer takes its two clock phases from cks and cksb,
       so cks's duty error opens and closes its latches apart. At wire = 2
       the lane makes 23 errors in 127 bits at ss_hot.
     - high
     - Every flop and latch takes true and complement from one net, and the
       even stream is retimed in a latch open while cksb is high.
     - Receive-timing work: deserialiser deck at every corner at wire = 1
       and 2, 10 mV and 250 mV, with retimer margins, and ``make wire2``.
       Not run yet (rows wire_load_study and deser_margins).
   * - 20
     - A change of dly from 15 to 16 drops a cks edge at tt and ss_hot, so
       the divider slips and even and odd swap.
     - high
     - The code is retimed into the cks domain, and a coarse tap moves only
       on the bus of zero weight.
     - Receive-timing work: clock deck across every coarse boundary in both
       directions at every corner, lost_edges. Not run yet (row
       dly_code_change).
   * - 21
     - Nothing trims the replica's timing, which is 1.5 to 3.4 ps early in
       the lane and 4.0 ps at wire = 2.
     - high
     - rsk, ±6.5 ps at 0.25 ps steps, and its training loop.
     - Replica work: replica_skew_ps after trim at every corner and at
       wire = 2, and the mismatch loop. Not run yet (row
       replica_skew_mismatch).
   * - 22
     - The duty corrector leaves the delay line's duty error outside its
       loop, and its preamplifier gives 7.0 ps at 3σ against 2.5 ps.
     - high
     - The corrector senses cks and cksb after the delay line, and its
       preamplifier is sized for the 3σ budget.
     - Receive-timing work: ``make mismatch-timing`` at tt, ss_hot and
       ss_cold. Not run yet (rows fwdclk_duty_mismatch and cks_spacing).
   * - 23
     - The amplifier's gain falls as kr squared, to 4.4 dB at xs_hot_klo.
     - medium
     - rx_bias makes its current as a voltage over a resistor of R_L's kind,
       with its own leg for the clock input stage.
     - Replica work: ``make crossed``, amplifier at every crossed corner
       and code. Not run yet (row crossed_amp_gain).
   * - 24
     - rx_fwdclk's converter is single-ended and ratioed, and its start-up
       was never shown from power-up.
     - medium
     - A differential CML-to-CMOS converter with keepers only at full CMOS
       levels.
     - Receive-timing work: start-up deck from power-up over four clock
       phases and five seeds at the nine corners. Not run yet.
   * - 25
     - With a trim bit or segment off, stack nodes of tx_replica and
       tx_driver sit between two off devices, so the slice has no
       operating point.
     - medium
     - Enables are folded into the pre-drivers' forcing inputs.
     - Replica work: an operating point of every block at every corner, rl
       without a fallback note. Not run yet.
   * - 26
     - The logic bench's peaking check is a draw that fails two or three
       of about 24 checks a run.
     - high
     - The sequencer measures every code within two vos steps of the
       tallest again over several scans and keeps the lower code on a tie.
       The bench checks the decision, the measurement and the outcome.
     - Logic bench with every earlier case and seed: 0 failures and 2
       listed misses, the old comparison as listed lines, and the
       echo-sign fault on a copy: 126 failures (CI run on bdc91ae,
       datasheet section 10.1).
   * - 27
     - The reset test leaves the bus controls and the sideband at X, so an
       unreset register behind them is never reached.
     - medium
     - Bus controls and sideband are driven after reset, and a Verilator
       run with randomised initial state compares outputs over seeds.
     - Logic bench's reset test in Icarus and in Verilator at six seeds:
       0 unknown outputs, 0 bits that differ between seeds (CI run on
       bdc91ae, datasheet section 10.1).
   * - 28
     - The model leaves out the cksb spacing and duty error, types in the
       offset's σ away from tt and the far lanes' coupling, cuts the echo
       pulses at 9 UI, and compares eyes at their own best phase.
     - medium
     - Each slicer at its own instant, the offset loop at every corner, echo
       pulses to 40 UI, extracted coupling, comparison at the trained
       instant.
     - Receive-timing work (the sampling instants) and replica work (the
       other inputs): model bench at every corner, model_agreement at the
       trained instant. Not run yet.
   * - 29
     - Echo over 40 of 127 positions, rx_d and rclk unloaded, the clock's
       launch left out of the energy, and one sampling phase only.
     - medium
     - Echo over every position, a flop's input on each rx_d and rclk, the
       launch in the energy, and a run at the phase worst for our own eye.
     - Replica work: the lane bench's figures and a make target for the
       second phase. Not run yet (row echo_window).
   * - 30
     - The flow runs outside CI, so five locked rows and the planted SDC
       fault never run there.
     - high
     - A routed run in 15 minutes or less on four cores, and a planted SDC
       that stops after global routing on a hopeless slack.
     - Flow bench and fault sdc_in_ns in ``signoff/lane.toml``: the five
       rows met on the routed layout and the planted SDC stopped at
       −0.917 ns after global routing (CI run on bdc91ae, datasheet
       section 10.2). One routed run took 868 s on four threads beside a
       second run, and 1,203 s in CI.
   * - 31
     - Step 6a of the 20 Gb/s mode could never finish, because qsk cannot
       reach an eye edge from the centre.
     - high
     - Step 6a parks dly at ci's edges and matches error counts with qsk.
     - 20 Gb/s mode: logic bench case with a spacing error on each phase.
       Not built yet.
   * - 32
     - The far pad's reflection would steer the replica timing loop at the
       echo eye's centre.
     - high
     - The rsk loop samples on our own crossing and steers only on edges
       after two equal bits.
     - Replica work: logic bench case with skew and reflection in the
       model, and the lane's skew after trim. Not run yet.
   * - 33
     - Four 48-fin slicers would take the amplifier under its bandwidth
       rows in both modes.
     - high
     - A buffer per pair of slicers or a split second stage keeps today's
       load.
     - 20 Gb/s mode: the amplifier rows of both modes with four slicers.
       Not built yet.
   * - 34
     - The clock path would not carry 10 GHz at ss_hot (30.5 ps edge).
     - high
     - rx_clkdly's output stages and the cks drivers give 15 ps edges at
       ss_hot at wire = 2.
     - 20 Gb/s mode: clock deck at 10 GHz at every corner and at wire = 2.
       Not built yet.
   * - 35
     - The controller's slow-corner slacks go negative at the 20 Gb/s
       clocks.
     - high
     - A registered Gray compare, a retimed tclk path and two-cycle
       sequencer paths, with the constraint changed only once it closes.
     - 20 Gb/s mode: the flow rows at the 20 Gb/s clocks. Not built yet.
