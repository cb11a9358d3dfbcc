.. ============================================================================
.. failures.rst  Design failures met and their fixes
.. ============================================================================

==========================
fesduplex-lane: Failures
==========================

Each entry is a failure met while building the lane, with its cause and the
fix taken. Entries are grouped by block.

1. Device models
================

1.1 Junction capacitance was zero
---------------------------------

A C-V run on an off nmos_lvt drain showed only the 11 aF overlap
capacitance. The kit's model cards leave the junction section empty and the
instance areas default to zero, so BSIM-CMG adds no junction capacitance at
all. Every device now carries asej, adej, psej and pdej from the rule in the
datasheet, which adds about 30 aF a drain plus 13 aF a fin.

1.2 Saturation voltage under another name
-----------------------------------------

The OSDI model exposes its saturation voltage as ``vdssat``. Asking for
``vdsat`` leaves a vector missing, so the gm/ID script reads ``vdssat``.

1.3 A comment read as a device parameter
----------------------------------------

A device line with no space before its ``$`` comment made ngspice read the
first word of the comment as an instance parameter, and the run stopped with
an error. Two spaces now stand before every inline comment.

1.4 Operating points of the whole slice
---------------------------------------

The DC operating point fails for the serialiser, the slicers, the delay line
and, at ss_cold, even for the receive front end alone, with "Timestep too
small" after gmin and source stepping. Bistable latches, floating trim nodes
and NaN from the OSDI model at a cold start are the causes. Every transient
bench starts with ``uic`` and ramped supplies. The lane bench first runs the
receive front end alone for 10 ns, because its bias filter, V_M and duty
corrector settle over nanoseconds, and hands the settled node voltages to
the lane as initial conditions.

1.5 Batch mode ran the transient twice
--------------------------------------

With a ``.control`` block that runs the analysis, ``ngspice -b`` ran the
whole transient again after the block ended. Every bench deck now ends its
control block with ``quit``.

2. Transmit
===========

2.1 Memory on the serialiser's slot gates
-----------------------------------------

With the clock device next to the output, the stack nodes of the slot gates
kept charge from earlier bits, which gave 15 ps of data-dependent jitter.
The data device was moved to the middle of each three-stack, with the clock
device next to the output, which gave 6.6 ps.

2.2 Serialiser jitter after the junctions were added
----------------------------------------------------

The junction capacitance slowed the internal xt/xc pair so much that it took
most of a UI to swing, and its 2-fin keeper fought the 3-fin slot gates, so
the jitter rose to 16.1 ps. The keeper went to one fin and the slot gates to
6N/8P with 16-fin clock buffers (5.1 ps at tt).

2.3 dout and doutb skew
-----------------------

The complement output stage was half the true one, with a 1-fin trim device
on xcm and a 2:1 output pair, fitted at tt against a small replica input.
The complement is now a copy of the true stage with the trim removed, and
both outputs drive equal inputs. The remaining skew was the gap between the
rising and falling delay of one side (−1.1 and +0.9 ps at tt). A fifth NMOS
fin in both final stages closed it at tt, but the balance moved with the
P/N ratio to 1.69 ps at ss_hot. The final stages were doubled to 8P/10N,
which leaves 0.76 to 0.87 ps at tt, ss_hot and ss_cold and 1.11 ps at
ff_cold (serialiser bench, 62 words, each corner).

2.4 A net named gnd
-------------------

A gate-driver net of the driver was named ``gnd``, which ngspice takes as
node 0, so the NMOS gates were grounded and the pad sat at V_M. The net was
renamed.

2.5 Pad edge rate
-----------------

Plain pre-drivers gave 9 ps edges, far below the 24 ps needed at ss. One gate
resistor per segment made the edge slower at tt than at ss_cold. Gate
resistors stepped from 2 kΩ to 16 kΩ across the eight segments then set the
edge, which followed kr rather than device speed and settled late at the
slow corners (2.8).

2.6 Replica timing
------------------

The fixed 0.15 fF on every net is large against the quarter-size
pre-driver, so the replica came out 8 ps late. A 1.5 kΩ resistor then
delayed the driver's input node, the replica's gate resistors were fitted
gate by gate with the replica's pull-down matched to the driver's pull-up
(rep carries inverted data), and two dummy first stages evened out the
fanout. This held at tt only (2.7).

2.7 Replica timing from fitted gate resistors
---------------------------------------------

The replica's twenty gate resistors were fitted at tt against quarter-size
pre-drivers, and passive RC and FinFET delay part over the corners. In the
lane the replica was 3.7 ps late at ss_cold, 5.2 ps late at ss_hot and
7.4 ps early at ff_cold. The replica is now a copy of the driver's tap chain
and pre-drivers with the same wire loads, one leg for each segment, with
scaled output branches and dummy gate load, and no resistor sets a delay.
The hybrid bench puts it within 0.95 ps of the pad at every corner.

2.8 Late segments at the slow corners
-------------------------------------

The stagger through 2 to 16 kΩ gate resistors turned the last segments on
so late that the pad reached 285 of its 341 mV by the eye centre at ss_hot.
The stagger now comes from four taps of an inverter chain, two segments a
tap, and the segment resistors carry 350 of the 400 Ω. The pad settles to
5% of its swing 24.5 ps after its crossing at ss_hot, with 20–80% times of
24.5 to 29.2 ps at ss (hybrid bench).

2.9 Trim moved the replica's edge
---------------------------------

In the first rebuild a trim branch that was off was cut off, so the
resistance at rep, and with it the RC of rep, changed with the code. The
edge moved 0.5 to 0.7 ps between codes 0, 32 and 63. An off trim branch now
parks on a rail (even legs high, odd legs low), so rep sees the same
resistance at every code, and no edge moves by more than 0.18 ps.

2.10 Replica late from capacitance behind its branch resistors
--------------------------------------------------------------

The scaled branches carry the fixed 0.15 fF net loads and, with the parked
trims, more drain capacitance behind their resistors than a quarter of the
driver's, so the replica was about 1 ps late at every corner. The load
capacitance is now a quarter of the pad's less that share, a FinFET gate
pair of about 18 fF. Its size was set at tt and checked at every corner. A
FinFET gate's capacitance falls at ss as kr rises, so the time constant of
rep follows the pad's, where a kc capacitor would grow as kr times kc.

2.11 Pad rise and fall apart over the corners
---------------------------------------------

The replica carries inverted data, so its NMOS-driven falling edge must meet
the pad's PMOS-driven rising edge. The pad's rise-fall difference moved from
−1.9 ps at ss_hot to +0.9 ps at ff_cold. The input inverter (9:4), the taper
and the final inverters were sized to hold it within ±0.6 ps over the four
corners.

2.12 Skew read from rest levels
-------------------------------

rx_sub's 1.5 kΩ from each input to subp at 0.45 V lifts rep four times as
much as the pad (6.7 against 1.6 mV), which read as ±0.8 ps of skew at V_M
crossings. The replica's load resistors to vdd and vss are unequal (655 and
568 Ω·kr), so that rep rests below V_M by the pad's own lift.

3. Receive
==========

3.1 Amplifier code range
------------------------

m was first taken to scale with the segment conductance, but
m = L_p/(R_L²·C_L) scales with its square, so the codes spanned m from 0.23
to 0.93 and gain fell by 9 dB. The conductance range was cut to about 1.8
times.

3.2 Gain falling with code
--------------------------

With the tail current in strict proportion to the load conductance, gm/ID
fell as the current density rose and the gain dropped by 2 to 4 dB over the
codes. A larger slvt pair and tail steps larger than the conductance steps
hold the gain within about 2 dB.

3.3 Too little, then too much, C_p
----------------------------------

Plain triode segments of the needed conductance gave C_p/C_L of about 0.1.
Each segment became a switch at the R_L–L_p node with a resistor to vdd, and
the switch fins were sized for C_p. Once junction areas were added, those
switches gave C_p/C_L of 0.57 to 1.13 and the bandwidth fell to 15 GHz,
because under equation (2) of the capacitive bandwidth enhancement paper C_p
adds to R_L·C_L. Binary-weighted slvt switches of 23 to 30 fins per side
restored C_p/C_L of 0.39 at the nominal code and 18 GHz or more at the slow
corners.

3.4 Slicer threshold at code 0
------------------------------

A NAND SR latch loaded the two StrongARM outputs differently depending on its
state, which moved the threshold by 5 to 10 mV. Inverters on both outputs
feeding a NOR latch brought it to 0.06 mV.

3.5 Slicer trim range
---------------------

One sign-switch gate was driven from the pin and the other from a 1-fin
inverter that bounced with the tail, so the range came out as −104/+142 mV.
Matched 2-fin local inverters on both gates gave ±163 mV.

3.6 Forwarded-clock input
-------------------------

An AC-coupled input closed the duty corrector's loop at DC with no clock, so
the operating point sat at mid-rail. The input is now a DC-coupled resistive
shift, with the correction range kept below the static input.

3.7 Duty error common to both chains
------------------------------------

The differential corrector cannot see a duty error that both CMOS chains
share, which left 2.2 ps on each. Strong keepers at two stages pull the
chains onto one crossing time (0.9 ps).

3.8 Delay-line trim bank
------------------------

A MOS-capacitor bank gave a singular matrix at the operating point, and a
switched capacitor bank pumped its floating bottom plate below ground and
turned the off switch on. The delay line uses tristate bypass cells instead.

3.9 Slicer offset
-----------------

The 8-fin input pair and 4-fin latch NMOS of the first slicer gave 56.3 mV at
3σ over the 20 fixed seeds at tt (``make bench-offset``), because the latch
adds a share of its own spread and these seeds draw a large pair difference.
The pair went to 48 fins and the latch NMOS to 16, which gives 22.0 mV.

3.10 Decision memory
--------------------

The 2-fin precharge devices on the x nodes also charge the tail through the
pair, so x reached only 0.66 V before the next edge and a constant 25 mV
input gave the pattern 1, 0, 1, 0. The x precharge went to 12 fins, and the
memory is now 0.01 mV.

3.11 Threshold trim at the amplifier's common mode
--------------------------------------------------

The deserialiser bench measured the trim at 0.45 V of input common mode,
but the amplifier's output sits at 0.48 to 0.64 V over corners and codes.
There the first trim reached only ±40 to ±48 mV, and the model bench's vos
run read a step of 1.39 mV at tt. A resistor bank into the tail stayed near
±45 mV however strong it was made. The trim legs now sit on their own
clocked foot with precharged leg nodes and stacked LSB legs, which gives
±85 to ±121 mV over the corners at 3.4 to 5.0 mV a step. The plan's ±130 mV
at 4 mV a step is still not met at every corner, because the trim current
that ±130 mV needs at ss_hot comes close to the pair's own current. It stays
open in ``signoff/pending``.

3.12 Amplifier bandwidth with the larger slicer
-----------------------------------------------

The two 48-fin slicers doubled the second stage's load (4.9 to 9.5 fF). Both
stages now run at twice the current and half the load resistance, with L_p
and the segment switches re-sized so that code 6 at tt keeps m = 0.38 and
C_p/C_L = 0.38 to 0.40. Every code meets the amplifier rows at every corner
(``make bench-amp``).

3.13 Operating points with several slicers
------------------------------------------

With four or more slicers in one deck the operating point fails on singular
internal nodes. The offset loop takes one nominal slicer's operating point
as the start of every copy and runs one warm-up decision. The model bench's
AC, noise and pulse decks load the amplifier with the slicers' input
devices, copied from the simulated netlist, because the operating point
hangs with the latches in place.

3.14 Delay line with RC bits
----------------------------

The six-bit delay line took bits 0 to 2 from RC delays with resistors fitted
at tt and bits 3 to 5 from inverter pairs, so the binary weights moved apart
with the corner and the step where bit 3 changes was 4.1 to 4.3 ps. The
seven-bit line takes every step as an eighth of one chain stage, by an
interpolator between adjacent taps of a chain of 16 equal stages.

3.15 Interpolator steps shrinking towards the later tap
-------------------------------------------------------

Tristate legs with a 1-fin PMOS against a 1-fin NMOS let a rising mix node
fight the late side's stronger pull-down, and the steps ran from 0.96 to
1.76 ps at tt. Legs of two PMOS fins and one NMOS fin and a slow bus gave
1.26 to 1.45 ps.

3.16 Bus short of the rails
---------------------------

With 2/1 mux legs the buses swung only 0.25 to 0.68 V at tt and 0.12 to
0.60 V at ss_hot, so each period started from the last one's leftovers and
a code change disturbed the next two or three edges by up to 26 ps. The mux
legs went to 4/3, with the interpolator's own legs kept slow for linearity.

3.17 Lost cks edge after a coarse code change
---------------------------------------------

1-fin decode gates drove the enable gates of both paths and settled about
120 ps after the code at ss_hot, so a select dropped out while a tap edge
was on the bus and cks lost an edge (codes 15 to 16 at tt and ss_hot). The
enable drivers went to two fins with transmission gates, and the benches
hold each code for several periods. A change of the upper bits can still
drop one edge, which is listed as open.

3.18 Absolute delay from the settle run
---------------------------------------

The clock bench counted whole periods from the first edge of its 10 ns
settle run, in which the forwarded clock receiver starts up over about 3 ns,
and gave 3298 ps. The whole periods now come from the first sweep deck,
which starts from the settled state.

3.19 Range against step over the corners
----------------------------------------

Every step of the line is a fraction of a FinFET stage, which is 1.57 to
1.66 times slower at ss_hot than at ff_cold. A stage of 2/1 plus 4/3 fins
gave steps up to 2.27 ps at ss_hot, and one of 3/2 plus 4/3 gave a range of
about 114 ps at ff_cold. With the largest step held to 2 ps at ss_hot, the
range at ff_cold cannot exceed about 137 to 148 ps. The built line reaches
119.8 ps there, and the range row is listed as unmet.

3.20 Forwarded clock divided by three at xs_cold_klo
----------------------------------------------------

At the crossed corner xs_cold_klo (ss, 0.665 V, −20 °C, passives at 0.85)
ck8 and ck8b ran with a period of 375 ps, three periods of the forwarded
clock, while the pads swung 0.22 to 0.44 V at 8 GHz. With the load resistors low, op and
on sat about 70 mV higher than at ss_cold (mean 0.44 V against 0.37 V) and
close to the converter's trip, so x and xb were high for only about a third
of each period. The 3-fin keepers between y and yb held against any x edge
that was not full. One edge was lost, and the corrector then saw a clock at
a third of the rate. Its ripple at that rate (136 mV peak to peak on ea and
eb) moved the shifted input by about 30 mV and weakened the same edge in
every third period, which held the chains in that mode whatever the start
time of the clock. A deck of rx_fwdclk alone ran at 8 GHz with either the
correction tail or the keepers removed, but without keepers the common duty
error of the chains was +19 ps at xs_cold_klo and −9 ps at ss_hot.

The converter pull-ups (Ncp, Ncpb) went from 4 to 8 fins, which lifts the
trip towards the CML mid level at kr = 0.85, and the y keepers from 3 to 2
fins, so that one full edge overturns them. The z keepers still set the
crossing. In the deck of rx_fwdclk alone the chains now hold 8 GHz at
xs_cold_klo with kr down to 0.80 and at 0.63 V, and divide again at
kr = 0.75. The old sizes divided at 0.85, and 8-fin pull-ups with 3-fin
keepers, or 2-fin keepers with 4-fin pull-ups, divided at 0.80. A filter
capacitor on ea and eb was tried and dropped, because 20 fF or more made
the loop ring.

The settle run of the clock bench (``python3 benches/blocks/rx_clock.py``,
10 ns, last 2 ns read) gave the figures below before and after, in ps. The
locked corners' figures before come from the run behind section 6.5 of the
datasheet, which the ss_cold run here repeated exactly.

.. list-table::
   :header-rows: 1

   * - Corner
     - ck8 / ck8b duty error
     - cks / cksb duty error
     - cksb rise spacing error
   * - tt
     - 1.12 / 1.12 → 1.06 / 1.05
     - 5.33 / 5.32 → 5.32 / 5.30
     - 0.00 → 0.01
   * - ss_hot
     - 1.82 / 1.52 → 1.72 / 1.56
     - 11.58 / 10.41 → 11.27 / 10.64
     - 0.66 → 0.36
   * - ss_cold
     - 1.61 / 0.82 → 2.12 / 0.41
     - 8.79 / 6.55 → 9.98 / 5.34
     - 1.14 → 2.41
   * - ff_cold
     - 0.80 / 0.80 → 0.81 / 0.81
     - 3.87 / 3.87 → 3.82 / 3.82
     - 0.00 → 0.00
   * - xs_cold_hv
     - 4.59 / −2.15 → 4.64 / −2.24
     - 13.05 / 0.43 → 13.13 / 0.39
     - 6.79 → 6.87
   * - xf_hot_lv
     - 1.17 / 1.17 → 1.15 / 1.15
     - 4.85 / 4.85 → 4.88 / 4.88
     - 0.00 → 0.00
   * - xf_cold_khi
     - 2.06 / −0.93 → 2.10 / −0.93
     - 5.78 / 2.00 → 5.83 / 2.01
     - 2.17 → 2.18
   * - xs_hot_klo
     - 2.07 / 2.07 → 2.04 / 2.04
     - 12.04 / 12.03 → 11.93 / 11.93
     - 0.00 → 0.00
   * - xs_cold_klo
     - divided → 1.45 / 1.45
     - divided → 8.15 / 8.15
     - divided → 0.00

At the three cold corners with kr = 1.15 (ss_cold, xs_cold_hv and
xf_cold_khi) the corrector is still moving in the window, before and after,
with ck8 periods of 124 to 126 ps, so those rows are read before the loop
has settled. ss_cold is the one locked corner that reads worse there, by
0.51 ps on ck8's duty and 1.27 ps on the spacing, because the loop is
further from settled at 10 ns. With the settle run's stop moved to 20 ns
(last 2 ns read) the figures below were obtained, in ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - ck8 / ck8b duty error
     - cks / cksb duty error
     - cksb rise spacing error
   * - ss_cold, before
     - 1.31 / 1.31
     - 7.95 / 7.95
     - 0.00
   * - ss_cold, after
     - 1.33 / 1.33
     - 7.98 / 7.98
     - 0.00
   * - xs_cold_hv, after
     - 1.19 / 1.19
     - 6.73 / 6.73
     - 0.00
   * - xf_cold_khi, after
     - 0.79 / 0.79
     - 3.82 / 3.82
     - 0.00

3.21 Even stream one bit late at ss_hot with doubled wire load
--------------------------------------------------------------

At ss_hot with every wire load doubled, the duplex deck received 22 of 105
bits wrong, 20 of them at even positions, while the slicer input had no
error. The even retiming flop (Xre) kept the previous even bit. Its master
latch closes the pull-down path when rkb falls and the pull-up path when rk
rises, and rk is taken from cksb while rkb is taken from cks. In the lane,
cks falls 10.3 ps after cksb rises (8.0 ps at the normal wire load), so rk
rose 10.6 ps before rkb fell and the latch's keeper worked against a falling
input in between. Rising de crossed mid-rail 26 to 28 ps before rkb fell and
falling de 33 to 34 ps before rk rose, and 8 of 15 and 11 of 14 of those
captures were lost. At the normal wire load the spacings were 32 and 35 ps
and none was lost. The slicer's rising output took up to 64.9 ps after cks
against 53.7 ps at the normal wire load. Taking rk from cks and rkb from
cksb through three inverters each reversed the skew (rkb fell 11.3 ps before
rk rose), every rising de was lost and the change was withdrawn. The first
rank has 49.5 ps or more from the last ev or do change to ck4 rising, which
leaves little room to move rk later. It stays open.

4. Lane bench
=============

4.1 Front end slow to start
---------------------------

From a cold start the amplifier bias took about 4 ns to charge its 200 fF
filter from the 20 µA reference, and the forwarded clock did not toggle
until 4.2 ns. The settled front end is now handed to the lane as initial
conditions (1.4).

4.2 Far-end replica residual
----------------------------

The far end's lumped replica ignored the 12 Ω of line resistance and left up
to 32 mV of its own signal in its receiver. The replica now drives a copy of
the channel with a matched near end.

4.3 Energy without the clock inputs
-----------------------------------

The energy figure integrated only the slice's vdd, while the bench's 50 Ω
sources charged the clock and data pins of tx_mux84 and tx_ser41. The bench
now counts the charge that each of those sources delivers from the start of
each rising edge to the next falling edge, which is what a CMOS buffer's
pull-up would draw, times VDD. At tt that adds 0.0014 pJ/bit to the slice's
0.2353 pJ/bit.

4.4 Lane bench past the CI aim
------------------------------

One deck of 244 UI at a 1 ps step limit, with a 40-section ladder used twice
(line and far-end replica), took 2094 CPU s at tt on this host (8.6 s a
bit). The ladder went to 20 sections with six skin and three dielectric
branches (its pulse still passes the FFT test), the decks run under KLU at a
2 ps step limit (figures within 0.5 mV and 0.13 ps of the 1 ps run, echo
0.5 % low), and the bits are split over two decks side by side that compare
each PRBS7 position once in each direction. The bench now takes 13 to 14
minutes of wall time.

4.5 Start-up errors in the duplex deck
--------------------------------------

At ss_cold the receiver made errors at far bits 2 to 11 while the receive
clocks and the deserialiser started. The compare window now opens at far
bit 20, and errors beside the windows are printed on their own.

4.6 Front-end start state
-------------------------

The run that settles the front end for the lane's start state carried a
static replica and cost 124 CPU s. Only rx_bias and rx_fwdclk need
settling, which costs about 6 CPU s.

4.7 Return-loss operating point at ss_cold
------------------------------------------

Newton, gmin and source stepping all failed for the rl deck at ss_cold, with
or without the planted driver fault, and ngspice's fallback transient then
ran for minutes or ended in "Transient op failed, timestep too small". The
deck was given its operating point from a 50 ns transient from zero
(``optran``) at 1 ns steps, about 10 s at every corner with the first
driver. With the rebuilt replica, whose parked branches leave nodes between
two off devices, that transient ran past the bench's two minutes at tt and
ss_cold in a clean-clone sign-off, so the fault could catch nothing. The
transient now takes 10 ps steps over 2 ns. The four corners take 13 s
together, the figure at ss_cold moves by 0.004 dB against a 5 ns run, and
the planted fault gives 2.0 to 2.8 dB at every corner.

4.8 Breakpoints of skewed bench sources
---------------------------------------

Every corner of a PWL or pulse source is a breakpoint, and after each one
ngspice steps a tenth of the gap to the next. The lane decks' bench sources
are skewed against each other, which gave 50 to 54 time points a UI at tt
against the 31 of the 2 ps step limit. At ss_cold's phase the forwarded
clock's two pulses, whose delays were written to six digits, had corners
1 fs apart, and the neighbours' corners fell 0.19 ps from the TX clocks', so
every edge began a run of steps from 0.02 fs (8,800 steps under 0.1 ps and
6.45 CPU s a simulated bit). Every bench source but the far end's data is
now a B source of time with the same edges behind the same 50 Ω, which
sets no breakpoints. Newton iterations a simulated bit fell from 188.5 to
137.3 at tt and from 256.1 to 136.0 at ss_cold.

4.9 Eye height on the slicers' kickback
---------------------------------------

With every bench source a B source the tt eye came out 4.2 mV low, and with
a 3 or 4 ps step limit 5.5 to 6.2 mV low, while ss_cold moved by 1.2 mV. At
tt the eye's limiting point lies on the slicers' kickback, which lifts the
slicer input (outp − outn) by about 20 mV for a few picoseconds, and how
deep it comes out depends on where the time points fall. The far end's data keep their
breakpoints, which leaves the eye 1.2 mV low at tt and 0.6 mV high at
ss_cold. A 1.5 ps limit or trtol = 2 holds it within 0.4 mV but costs 24 to
56 % more iterations, so at the 2 ps step the tt eye carries about 4 mV of
numerical uncertainty.

4.10 Flow bench started last
----------------------------

In the first CI run with the flow in the sign-off (bdc91ae) the flow bench
waited 369 s for the model benches to free a core and then ended last,
about 1,200 s later, so the run took 33.7 minutes. Listing it first in
``signoff/lane.toml`` did not move its start (434 s in the run on 2931a31),
because signoff starts the benches in the order of the specification's
rows and counts each as one core. With three slots more than the eight
cores (``signoff run -j 11``, run on fd4a0ba) every bench started within
80 s, but the flow then shared the machine with all of them, took 1,583 s
and ended the specification check at 1,608 s against 1,462 s, so the
change was withdrawn. The run stays over the 30-minute aim (row ci_time).

5. Logic
========

5.1 Sign of the threshold step
------------------------------

The offset search assumed that a positive vos code raises the threshold. In
the slicer a set sign bit raises it, so the step is negative and the search
ran to ±63. The search now keeps a trial bit where zeros outnumber ones.

5.2 A dead far end passed as an eye
-----------------------------------

With a dead far end, our own residual echo is a clean PRBS7 at the checker
and passed as an eye in the phase scan. The follower now sends PRBS7 and the
marker complemented, and each checker is set for the far end's polarity.

5.3 Phase edges read as clean
-----------------------------

With 256-bit windows, dly codes where the worst PRBS7 patterns fail once in
1500 bits read as clean, and the centre came out 3 codes low. The edges are
now walked with 4 windows a point and the slicers at ±3 steps.

5.4 Echo trim that never settled
--------------------------------

The settle count was held against the first code of a run, so a dither over
three codes (18, 19, 20) restarted it until the step timed out. A run now
settles while its lowest and highest codes stay within two.

5.5 Guard inside the residual
-----------------------------

On Parameters extracted at tt, training stopped at step 4 with 0x43. The
guard was a fixed 8 vos steps, sized for about 2.4 mV a step. At the
extracted 1.39 mV it sat at 11 mV, inside the noise and the residual. The
guard is now a register that the training runner sizes from the model
(10 % of the own swing at the slicer, in vos steps), and the trip rules
count hits against bounds that noise under the guard cannot reach.

5.6 Peaking search and the vos range
------------------------------------

On the tt extraction the peaking search tied at every pk code, because the
eye at the slicer (about 300 mV) is taller than the vos trim can reach, so
the walk stopped at both range ends and the lowest code won (pk 0, 315 mV of
worst-case eye against 340 mV at pk 3). An eye that reaches the range on
both sides is now ranked by the sum of its heights at two side phases,
where the eye closes to half the reach, and a code that reaches the range
always ranks above one that does not. The tt extraction then keeps pk 2 to
6, whose worst-case eyes lie within 4 mV of the best. Ranking by the width
at a fixed height was tried and dropped, because the widths at pk 0, 3, 8
and 15 differ by at most 1.3 dly codes.

5.7 Phase scan stopped on the early edge
----------------------------------------

Run alone, the case whose eye grows with pk ended in 0x62. The phase scan
took a short clean run on the slowly opening early edge of the eye, then
failed the ±3-step check at its centre and gave up. The scan now goes on
from the next dly code and fails only when no run passes before code 127.

5.8 Icarus cost
---------------

Automatic functions with loops (PRBS word step, bit counts) cost 30 to 60 µs
a call in Icarus. They are vector operations now, and one lane went from 165
to 65 µs a wclk cycle.

5.9 Second alignment passed at once
-----------------------------------

The first re-centre from mission mode left the word aligner locked, because
the aligner's search is never dropped in mission mode, so the second
alignment step accepted the old word offset at once. The re-centre now
drops the search at its start and its alignment step raises it again.

5.10 Marker words passed on as mission data
-------------------------------------------

After a return to mission mode the far end's last marker words reached
rx_valid as mission words. In the case that re-centres by command, 13
(near) and 9 (far) of the first 64 words came out of sequence. rx_valid and
the PRBS error count now start 31 words after every mission entry, the
first training's too.

5.11 Re-centre on the second eye
--------------------------------

The first drift case of the logic bench re-centred at dly 59 against the
model's 18. Its synthetic slow lane at a 44 ps clock offset opened its first
eye from dly 2, and the phase scan passes over a run that is clean from
dly 0 or 1, because such a run has no early edge. The drift cases now move
the synthetic lane's centre so that the first eye starts at dly 14 or above
at both offsets, and the check stays against the model's eye_centre_dly.

5.12 Training sequencer too slow for 1 GHz
------------------------------------------

Timed after synthesis at the slow corner (SS, 0.63 V, 100 °C), the lane
controller missed wclk by 1.78 ns, from ``sequencer.centre_even`` to
``vos_even_out`` through about 60 cells, and about 60 register groups of
train_seq missed by 80 ps or more. The sequencer computed the room of the
vos range, the eye's shift, the new centre, its clamp and the priority mux
of every vos write in one cycle, and the fastest cells of the kit still
left 0.68 ns. Routed, that controller missed by 1.371 ns (slow) and
0.134 ns (fast). Every figure that the sequencer decides on is now a
register formed while its window runs, the sequencer sees a window end two
cycles late, vos is written in three registered steps, and a window that
writes vos starts when the code reaches the slice, so every settle count
still starts from its own code. The checker, the far marker and the FIFO's
write side lost their long fan-outs too. Before placement wclk has
+106 ps, and the routed controller meets setup and hold at both corners
(datasheet, section 10.2). The flip-flops went from 1,092 to 1,709 and the
steps take 10 to 15 % more words. On a lane whose every word depends only on
the codes in force, the old and new sequencers wrote the same codes in 24
set-ups, but the logic bench's windows now fall a few words later and draw
other noise (section 5.17).

5.13 Setup repair without end
-----------------------------

On paths that miss by more than a period, the flow's setup repair ran 940
passes over 626 endpoints in 4 minutes without moving the worst slack. It
now repairs the worst 5 % of endpoints and stops after 100 passes, after
the tree and after global routing (``flow/repair.tcl``).

5.14 Detailed routing at 50 % utilisation
-----------------------------------------

At 50 % core utilisation and a placement density of 0.65 the detailed
router left 3,102 violations after its first pass and took over 10 minutes
a pass on two cores. At 35 % and 0.45 it finished with none, though each
pass still takes 9 to 21 minutes.

5.15 Slack lines of OpenSTA
---------------------------

The first slack parser expected ``worst slack X`` and failed on the routed
run's ``worst slack max X`` and ``worst slack min X``. It now reads the
kind and fails when setup holds the min slack or hold the max.

5.16 Bring-up harness
---------------------

Three faults of the bring-up program's harness were met on the Verilated
logic. The lane server refused seg 0x00 on the first step, because the
registers still held Verilator's initial zeros before reset, so the lane is
stepped only once both ends are out of reset. Every lane counted 166 to 171
PRBS7 errors in 256 words, because the harness switched both ends to PRBS7
in one word while the far end's last mission words were still in the lane,
so the far end now switches 64 words first, as in the logic bench. The
model view counted 1 to 3 start-up errors a lane from the quiet wire in its
history, so its first 31 words are not counted, as in the RTL.

5.17 Peaking ties after the pipelining
--------------------------------------

With the pipelined sequencer the logic bench gave 3 failures, all pk 6
against the model's 7 where the measured eyes of the two codes tie and the
lower code is kept. The model keeps pk 6 in 6 to 10 % of its own searches
there, under the 10 % at which a case is a listed miss. With the cases'
seeds shifted, the old and the new sequencer each failed 2 of 24 such
checks, so the failures are draws of the lane's noise, not a change of
decision. They stay counted as failures (row logic_bench of
``signoff/pending``).

5.18 Checker rewrite
--------------------

The first pipelined PRBS checker kept the raw line bits in its history and
differed from the old one on bit 6 for one word after each polarity change.
A random comparison of the two (418 mismatches) found it, and the mended
checker gave none over 200,000 cycles.

5.19 Reset test with unknown controls
-------------------------------------

The reset test left we, re, sb_in and rx_d at X for the whole run, and
Icarus takes an ``if`` on X as false, so a register without a reset behind
them was never reached. The test now drives the controls and the sideband
idle after reset and leaves only data unknown, and a Verilator run over six
seeds of random initial state counts output bits that depend on the seed.
With the reset taken off rx_word in a scratch copy, Icarus counted 256
unknown bits and every seed gave another output vector.

5.20 Asynchronous reset on data
-------------------------------

Every register of the controller had an asynchronous reset, and ASAP7's only
such flop has a set pin that needs its own TIEHI (1,584 of the 12,519 routed
cells). Data pipelines, sums, registered figures and loaded codes are now
plain flops, which takes a generic synthesis from 1,581 to 432 flops with a
reset. The bench then read the sequencer's pk figure before step 7 wrote
it, got X in Icarus and crashed the case, so it now reads the search from
the sequencer's registers at each phase change.

5.21 Peaking search resolved by scans again
-------------------------------------------

One scan a code cannot rank eyes about one vos step apart. Codes within two
steps of the tallest are now scanned again and ranked on the sum. With four
scans, ``far_reset_in_peaking_search`` far tied pk 6 and 7 at 216 and the
lower code missed the outcome check by 1.09 steps, so the count is eight.
At some PRBS7 alignments the eyes that the pattern allows are equal for two
codes while their worst-case eyes differ by 2.1 steps, so no number of
scans makes the outcome certain there (the model gives one decision of the
bench a 14 to 26 % chance of an outcome miss).

5.22 Measurement check over many eyes
-------------------------------------

About 0.3 % of a correct search's eyes fall outside the model's 1 to 99 %
range for their scan, and the bench measures about 600 eyes, so a rule on
each eye failed about twice a run. A decision now fails when more of its
eyes lie outside than the model's own plays of the same eyes leave outside
in 99.9 % of plays, and every eye outside is named.

5.23 Word limit of the training runner
--------------------------------------

The scans again made a training at tt about 77,000 words long, and the
runner's limit of 80,000 words stopped the model bench's training in step 7.
The limit is now 200,000 words.

5.24 Cases that depended on the case before
-------------------------------------------

A case started at 0 released the far end's reset 100 ps after ours, but
after another case it released it 900 ps before ours, with the last case's
bits still on the wire. A case rerun alone could therefore pass where it
had failed in the bench. Every case now starts at a wclk edge from a quiet
wire.

5.25 Role cases timed from a step never seen
--------------------------------------------

Two leaders fail within one poll of entering step 3, so the bench saw no
entry to the step and its time-out check failed. A step that is not seen is
now timed from the last state seen, which can only make it longer.

5.26 Logic bench cost
---------------------

The whole bench took 632 to 834 CPU s. Icarus took 440 µs a word for the
two controllers, the lane model about 90 µs a call at two calls a word, and
cocotb three callbacks a word. The model is now stepped once a word, polls
wait on a timer, and the lane view leaves a linear amplifier's curve out of
its step. A run of the cases in Verilator took 335 CPU s, but the logic is
verified in Icarus, so the cases stay there and run in two processes: 761
CPU s in one process and 562 s of wall time in two, with the new cases.

5.27 Routed run over half of CI's aim
-------------------------------------

One routed run of the controller took 27 minutes on four threads, 964 s of
it in detailed routing, so the flow ran outside CI. A reset on every
register put a TIEHI on the set pin of 1,584 flops, the floorplan's timing
repair had no bound, and seven stages spent about 30 s each on
report_metrics. Resets now sit only where a start value is needed, the
floorplan repair has the same bound as the later ones, report_metrics is
skipped, and a site of padding either side of each cell lets the router
reach the pins at 50 % utilisation (failure 5.14). The run took 868 s,
562 s of it in detailed routing.

5.28 Planted SDC routed to the end
----------------------------------

The SDC written in ns gave −957 ps of setup slack at the slow corner after
placement and −991 ps after global routing, and the flow still routed it
for 27 minutes to show a figure that could not pass. The run now times the
slow corner after global routing and stops below −0.2 ns with that slack
as a labelled estimate.

6. Model bench
==============

6.1 Operating points with the real slicer
-----------------------------------------

The AC, noise and pulse decks hung in their operating point at ss_cold with
the real slicers, whose SR latches and idle trim nodes have no unique DC
state. They load the amplifier with the slicers' own input devices instead.

6.2 Echo baselines after a code change
--------------------------------------

The replica's gate networks take about 2 UI to settle after a rep code
change within one transient. With 1 UI of settling the echo baselines
drifted by up to 100 mV, so each segment now waits 3 UI.

6.3 Echo baselines of the rebuilt replica
-----------------------------------------

The rebuilt replica parks its trim branches that are off, so its rest level
moves with the rep code, and after a change to rep 0 it took about 6 UI to
settle. The pulses run fitted each echo's baseline over 2 UI that began
3 UI after the change, on that slope, and the extrapolated line put a ramp
of up to 36 mV into the 9 UI pulses. At ss_cold the model's echo at the
trained code came out at 57.8 % against 14.3 % in the transistor lane, and
model_error_pct was 30.7 %. Each segment now waits 12 UI, and the echo pulses'
means over each UI stay within 0.7 mV from their fifth UI on, at every
corner of the lane runs that followed.

6.4 Model eye above the transistor eye
--------------------------------------

The model's eye at the slicer input stood above the transistor lane's eye on
the same bits and codes at every corner, with model_error_pct at 16.4 % (tt),
16.8 % (ss_hot), 21.8 % (ss_cold, 479.8 mV against 393.8 mV) and 3.5 %
(ff_cold). The transistor subtractor output of those lane runs, put through
the extracted amplifier response, gave the model's levels to within 2 % but
stood 25 % above the transistor's outp - outn at ss_cold, and the spread of
the ones shrank from 104 mV to 46 mV. The amplifier compresses large swings,
which its AC run cannot show. The model bench now sweeps rx_sub and rx_amp at
DC with the slicer load at every pk code, and the model applies that curve,
scaled to unit slope at zero, after the linear path wherever it forms a
slicer-input level (a Wiener model). On the same transistor runs the error
fell to 4.4 % at ss_cold, 2.6 % at tt and 7.5 % at ss_hot. At ff_cold it rose
to 13.6 % with the model below, because there the DC curve compresses more
than the amplifier does at the sampling instants. A Hammerstein model, with
the curve ahead of the linear path, gave the same eyes to within 2 mV.

Lane runs with the curve followed. At ss_cold the model trained to the same
codes as before (rep 31, pk 3, dly 58) and gave 411.0 mV against 393.8 mV, an
error of 4.4 %, with its stat_eye down from 330.5 mV to 291.5 mV. At tt it
trained to pk 5 and dly 24 (pk 4 and dly 25 before) and gave 337.6 mV against
338.2 mV, an error of 0.2 %. At ss_hot the model bench alone trained to pk 5
(pk 3 before) with a stat_eye of 173.7 mV, and no lane run was made there. At
ff_cold the codes stayed as they were and the model gave 313.1 mV against
362.4 mV, an error of 13.6 % with the model below. There the curve fits the
amplifier's output over the whole waveform (mean 170.4 mV against 171.5 mV
wherever the linear path exceeds 150 mV) but takes the ones at the sampling
instants to 176 mV where the transistor holds 202 mV. The compression has a
memory that one static curve cannot carry.

7. Studies
==========

7.1 Shared mismatch draws of helper cells
-----------------------------------------

The first timing mismatch loop gave every call of a helper subcircuit one
set of draws, so the six inverters of rx_fwdclk and the eight legs of the
driver and of the replica moved together. Each call now gets its own copy
of the helper and its own draws.

7.2 One draw stream for two cells
---------------------------------

Seeding tx_driver and tx_replica from the same seed gave both tap chains the
same draws in the same order, which hid most of the skew. Each cell now
draws from its own stream, 100 times the seed plus the cell's index.

7.3 Clock bench with a relative run folder
------------------------------------------

ngspice runs in the run's own folder, so a relative run folder put the
clock bench's waveform files beside the deck, and the read that followed
failed with no waveform file. The first four crossed-corner clock runs were
lost that way. The bench now resolves its run folder first.

7.4 Sampling point after a change of temperature
------------------------------------------------

With ss_cold's trained codes run at ss_hot, the model put the sampling point
23 ps late in a 48 ps wide eye, with 1.7 ps left to the late edge and a
statistical eye of 19.2 mV, and the transistor lane made 1 error in 127 bits
with a 4.1 ps sampling margin. The clock path (rx_fwdclk and rx_clkdly) is
CMOS and slows by about 24 ps from -20 to 105 °C, while the data path is
resistor-loaded CML and barely moves. The lane controller now re-centres
the phase from mission mode on a timer, and the lane at ss_hot with the
re-centred codes had no error and a 26.7 ps sampling margin.

7.5 Zero-volt sources in the energy study
-----------------------------------------

Fed through a 0 V source each, the receive blocks stopped the energy
study's deck 52 ps into the supply ramp with "Timestep too small", while 0 V
sources on the transmit blocks alone ran. The cause was not found. Each
block is now fed through 1 mΩ, which drops about 11 µV at the driver's
11 mA peak, and the blocks add up to the whole supply within 0.002 %.

7.6 Block decks
---------------

Recasting the block benches as plain decks met four faults of ngspice's
control language and of the stimulus. A ``>`` inside ``let`` is a
redirection, so the trim deck's comparisons wrote files (use ``gt``). A
file named ``waves_$size.txt`` reads the variable ``size.txt`` (use braces).
The first receive-clock sweep stopped with "Timestep too small" at iref and
ran once the dly codes were plain PWL sources and the start values were
rounded to 1 µV, the two changes made together. The code sources' breakpoints
still shaped the time steps of the settling run and moved its figures by 1
to 6 fs, so the sources are now delayed past it.
