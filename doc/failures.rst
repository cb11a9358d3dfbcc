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

A weaker keeper let xt and xc cross apart, and the doutb path drifted by
about 1.4 ps. The doutb pull-up and the trim load on xcm were re-sized, which
holds the skew within 0.5 ps at tt.

2.4 A net named gnd
-------------------

A gate-driver net of the driver was named ``gnd``, which ngspice takes as
node 0, so the NMOS gates were grounded and the pad sat at V_M. The net was
renamed.

2.5 Pad edge rate
-----------------

Plain pre-drivers gave 9 ps edges, far below the 24 ps needed at ss. One gate
resistor per segment made the edge slower at tt than at ss_cold. Gate
resistors stepped from 2 kΩ to 16 kΩ across the eight segments now set the
edge, which follows kr rather than device speed.

2.6 Replica timing
------------------

The fixed 0.15 fF on every net is large against the quarter-size
pre-driver, so the replica came out 8 ps late. A 1.5 kΩ resistor delays the
driver's input node, the replica's gate resistors were fitted gate by gate
with the replica's pull-down matched to the driver's pull-up (rep carries
inverted data), and two dummy first stages even out the fanout.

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
