.. ============================================================================
.. datasheet.rst  fesduplex-lane datasheet
.. ============================================================================

===========================
fesduplex-lane: Datasheet
===========================

1. Design
=========

fesduplex-lane is one simultaneous bidirectional lane of a die-to-die link on a
silicon interposer. Each end drives 16 Gb/s NRZ onto one single-ended 3 mm
wire through a 50 Ω source-series-terminated driver and receives the far
end's 16 Gb/s on the same wire at the same time. A quarter-scale replica
driver, fed with the inverted data, and a resistive subtractor remove the own
contribution (the echo) from the pad. A two-stage shunt-peaked amplifier with
capacitive bandwidth enhancement drives two StrongARM slicers, which sample
on both phases of the 8 GHz clock that the far end forwards, centred on its
data. A 1:4 deserialiser per slicer hands eight bits at 2 GHz to the logic.

The design is pre-layout on the predictive ASAP7 FinFET models through
BSIM-CMG in ngspice 45. One bit of one end is built in transistors. The
logic for 16 lanes (training sequencer, PRBS7, word aligner and register
block) is SystemVerilog, and a statistical model in Python gives the eye at
1e-15 from pulse responses that ngspice extracts at each corner. At every
corner the lane bench trains the RTL on the model and then runs the
transistor lane with the codes that training found. One lane controller
goes through the OpenROAD flow on the ASAP7 cells (section 10.2), and a C++
bring-up program drives the register map on the model and on the Verilated
logic (section 10.3). The analog slice has no layout. What stays open is in
section 12.

2. Conditions and corners
=========================

The lane is simulated at the four corners below. Resistors, capacitors and
inductors are ideal and follow kr, kc and kl. FinFET and wire capacitance do
not follow kc.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - kr = kc = kl
   * - tt
     - tt
     - 0.700
     - 25
     - 1.00
   * - ss_hot
     - ss
     - 0.665
     - 105
     - 1.15
   * - ss_cold
     - ss
     - 0.665
     - −20
     - 1.15
   * - ff_cold
     - ff
     - 0.735
     - −20
     - 0.85

Every element of every block follows the rules below, which
``tests/test_netlists.py`` checks on each block file.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Series resistance
   * - Resistor
     - R·kr
     - none
   * - Capacitor
     - C·kc
     - 2 Ω
   * - Inductor
     - L·kl
     - 6.3 Ω per nH, times kr
   * - Local net
     - 0.15 fF·wire to vss, once on every net
     - none
   * - Transistor
     - L = 21 nm, nfin and nf, a leading N in its name
     - junction areas below

The kit's model cards give no junction capacitance unless each device names
its junction areas. Every device therefore carries asej = adej = F·0.891e-15
m² and psej = pdej = F·27 nm + nf·66 nm, with F = nfin·nf fins. This assumes
a fin pitch of 27 nm, a diffusion 33 nm long and 66 nm of outer edge per
finger, and adds about 13 aF per fin and 30 aF per finger at vdd/2.

The channel is the project's coupled RLGC ladder (``fesduplex/channel.py``,
written to ``benches/models/channel.sp``). It has Z0 = 50 Ω, 6.67 ps/mm,
4 Ω/mm at DC and 8.12 Ω/mm at 8 GHz, tan δ = 0.005, and adjacent coupling of
k_C = 0.05 and k_L = 0.08, over 20 sections of 1 ps. The trace alone gives
−2.00 dB at 8 GHz between 50 Ω ports, and −2.51 dB with both 120 fF pads.
Its pulse matches an FFT of S21 computed from the same values within 1 mV per
volt of source (``tests/test_channel.py``). The channel and the pads do not
follow kr, kc or kl.

.. image:: plots/channel_loss.png

3. Blocks and ports
===================

Each leaf block is one file in ``spice/``, named as its subcircuit. The
parents ``lane_tx``, ``lane_rx`` and ``lane`` are included by the benches.
Codes are static CMOS levels, bit 0 first.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Function
     - Ports
   * - tx_mux84
     - four 2:1 mux-latches on ck2, q_i carries d_i then d_(i+4)
     - d0..d7 ck2 ck2b q0..q3 vdd vss
   * - tx_ser41
     - 4:1 on four 4 GHz phases with retiming, complementary outputs
     - q0..q3 p0 p90 p180 p270 dout doutb vdd vss
   * - tx_driver
     - eight 400 Ω SST segments with pre-drivers and quiet mode
     - din seg0..seg7 quiet pad vdd vss
   * - tx_replica
     - one leg for each driver segment, 3/16 fixed and 1/8 binary trim, replica load
     - dinb rep0..rep5 quiet rep vdd vss
   * - rx_sub
     - resistive summer of pad and rep with a matched reference
     - pad rep subp subn vdd vss
   * - rx_amp
     - two CML stages, R_L with switched PMOS segments, then L_p
     - inp inn pk0..pk3 vbn outp outn vdd vss
   * - rx_slicer
     - StrongARM with NOR SR latch and threshold trim
     - inp inn clk vos0..vos5 vsign q qb vdd vss
   * - rx_deser
     - even stream retimed on cksb, two 1:4 retimed on ck2
     - de do cks cksb ck4 ck4b ck2 d0..d7 vdd vss
   * - rx_fwdclk
     - 50 Ω terminations, level shift, CML input stage, CMOS buffers, duty corrector
     - ckp ckn vbn ck8 ck8b vdd vss
   * - rx_clkdly
     - seven-bit delay of ck8 and ck8b, 16 stages with an interpolator
     - ck8 ck8b dly0..dly6 cks cksb vdd vss
   * - rx_clkdiv
     - ÷2 and ÷2 from cks
     - cks cksb ck4 ck4b ck2 ck2b vdd vss
   * - rx_bias
     - amplifier and clock-stage bias from the 20 µA reference
     - iref vbn vdd vss

The even slicer fires on cks rising and the odd one on cksb rising. rx_d[2k]
comes from the even stream and rx_d[2k+1] from the odd one, so d0..d7 are
eight consecutive bits with d0 the earliest. The serial order of a TX word is
d0 first. The word boundary on the receive side depends on the divider's
start phase.

The lane's interface timing, which the lane bench follows, is below.

.. list-table::
   :header-rows: 1

   * - Signal
     - Timing
   * - ck2, p0
     - rise together, p90, p180 and p270 follow at 62.5 ps steps
   * - d[7:0]
     - launched 380 ps after ck2 rises, d0..d3 captured on ck2 rising and d4..d7 on ck2 falling
   * - rx_d[7:0]
     - change 22 to 36 ps after rclk (ck2 of rx_clkdiv) rises and are read on its fall
   * - forwarded clock
     - launched by the far end a quarter of its period after its data edges

4. Register map
===============

The registers are 16 bits on a synchronous bus in wclk, and addr[11:8]
selects the lane. The map is written once in SystemRDL
(``rtl/lane_regs.rdl``), and ``make regs`` writes ``bringup/lane_regs.h``
from it with peakrdl-cheader. The register block is written by hand, and
``tests/test_registers.py`` checks every address, width and reset value
against the SystemRDL. A write overrides a trained code. The receive FIFO
sets status.overflow when a word is written while it is full and
status.underflow when it is read while empty. Both bits stay set until
software writes 1 to them, and a flag wins over a clear in the same cycle.
The registers of one lane are below.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields (reset)
   * - 0x00
     - ctrl
     - start (pulse), leader, quiet, prbs, recentre (pulse) (0)
   * - 0x02
     - status
     - state[3:0], fail[11:4] (read only), overflow[12], underflow[13]
       (sticky, write 1 to clear) (0)
   * - 0x04
     - seg
     - seg[7:0] (0xFF)
   * - 0x06
     - rep
     - rep[5:0] (32)
   * - 0x08
     - pk
     - pk[3:0] (8)
   * - 0x0A
     - dly
     - dly[6:0] (64)
   * - 0x0C, 0x0E
     - vos_even, vos_odd
     - magnitude[5:0], sign[6] (0)
   * - 0x10
     - errors
     - PRBS7 errors since the last entry to mission mode, held at the top (read only)
   * - 0x12
     - lag
     - own data to its echo, bits modulo 127 (read only)
   * - 0x14
     - scale
     - timeout[3:0] (4), window[7:4] (4), step 7's time-out also scaled by
       the window
   * - 0x16
     - guard
     - odd slicer's threshold above its toggle point in the echo trim
   * - 0x18
     - interval
     - interval[4:0] (20), re-centre after 2^interval mission words, 0 for never
   * - 0x1A
     - recentres
     - re-centres that returned to mission mode, held at the top (read only)

5. Training
===========

5.1 Sequence
------------

Training brings both ends from reset to mission mode with no help from
software beyond ctrl.start. The ends share no time reference, so every step
is entered on a two-way handshake over the sideband: each controller shows
the step it is ready for on sb_out[3:0] and reads the far end's on
sb_in[3:0] through a two-flop synchroniser. ctrl.leader orders the two echo
slots, so the leader trims while the follower is quiet and then the roles
swap. An end that sees the far end at step 0 or 1 while it is past step 1
returns to step 1, so a reset of either end restarts both. Each step's time-out is its base times
2^scale.timeout words (16 at reset), and step 7's is also multiplied by
2^scale.window. A step that fails writes status.fail as its step number in
the upper four bits and the cause in the lower four, then waits in state 15
and shows 15 on sb_out (14 for a role error). The causes are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Cause
     - Name
     - Set when
   * - 1
     - time-out
     - the step's time-out ran out
   * - 2
     - range
     - a scan reached the end of its code range without its edge
   * - 3
     - guard
     - the odd slicer's guard tripped in the echo trim
   * - 4
     - check
     - the kept eye failed its check at the centre
   * - 5
     - role
     - two leaders meet in the first echo slot (step 3), or two followers
       both wait in the quiet slot (step 5)
   * - 6
     - far end failed
     - the far end shows 15 (or 14) on the sideband after both ends met
   * - 7
     - replica too weak
     - the echo trim holds rep at 63
   * - 8
     - replica too strong
     - the echo trim holds rep at 0
   * - 9
     - FIFO overflow
     - the receive FIFO was written while full in a training step
   * - 10
     - FIFO ran dry
     - the receive FIFO was read while empty in a training step

In mission mode a FIFO flag only sets its status bit. The steps are given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 56 14

   * - Step
     - Name
     - Action
     - Base (words)
   * - 1
     - Wait
     - wait for rclk words in the FIFO, then show ready
     - 64
   * - 2
     - Offsets
     - our driver, the replica and the far end quiet, each slicer's vos
       trimmed to its 50 % toggle point
     - 4096
   * - 3
     - Echo alignment
     - far end and replica quiet, our PRBS on, dly scanned for the centre of
       our own echo eye and held, the checker locked to our PRBS for the lag
     - 512
   * - 4
     - Echo trim
     - sign-sign update of rep from the even slicer, one step per window,
       the odd slicer held above the toggle point by guard as a trip
     - 1024
   * - 5
     - Quiet slot
     - our driver quiet while the far end trims its echo
     - 2048
   * - 6
     - Phase scan
     - both ends on PRBS at pk 8, dly stepped to both edges of one eye,
       the centre kept
     - 512
   * - 7
     - Peaking search
     - the eye scanned with vos at each pk code, then every code within two
       vos steps of the tallest scanned eight times more and ranked on the
       sum, the lower code kept on a tie
     - 1024 a word of the scan window
   * - 8
     - Re-centre
     - dly and vos re-centred at the kept pk
     - 4096
   * - 9
     - Word alignment
     - the marker word found at one of 16 bit offsets in several words
       running
     - 1024
   * - 10
     - Done
     - both ends show done, then mission mode (state 11)
     - 256
   * - 12, 13
     - Phase scan and word alignment again
     - the periodic re-centre from mission mode, rep, pk and vos kept
     - 512, 1024

The clock path (rx_fwdclk and rx_clkdly) is CMOS and the data path is
resistor-loaded CML, so the trained dly holds only near the temperature and
supply of training (section 8.3). From mission mode the leader therefore
re-centres the phase on a timer, every 2^20 words (about 1.05 ms at the
1 GHz word rate) after reset, or when software sets ctrl.recentre. The
follower joins when it sees the leader's step on the sideband. Both ends
run the phase scan again (step 12, from dly 0, with the trained pk and the
vos codes in the registers) and the word alignment (step 13), and return to
mission mode. rep, pk and vos are kept. Mission data stops for 2158 to 3294
words a re-centre (logic bench and the sign-off Parameters of ss_cold and
ss_hot), about 0.2 to 0.3 % of the time at the reset interval. rx_valid and
the PRBS error count start 31 words after every mission entry, so that the
far end's last marker words never pass as data, and the count restarts
from 0 at every mission entry, a re-centre's too.

5.2 Trained codes
-----------------

At every corner the lane bench trains both ends' RTL on that corner's model
in Icarus, and the transistor lane runs with the codes that our end found.
The codes below are from the lane bench at each corner in the sign-off run
of ``.ci/run`` on a clean clone of commit bdc91ae (section 11). Every run
ended in mission mode. The phase is that of our data against the far end's, the one
the model finds worst for the smaller eye of the two directions.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - seg
     - 0xFF
     - 0xFF
     - 0xFF
     - 0xFF
   * - rep
     - 43
     - 29
     - 31
     - 53
   * - pk
     - 4
     - 4
     - 4
     - 2
   * - dly
     - 27
     - 43
     - 59
     - 53
   * - vos even, odd
     - 1, 3
     - 1, 3
     - 1, 4
     - 1, 3
   * - Phase of our data (UI)
     - 0.6875
     - 0.6875
     - 0.875
     - 0.375

rep lands 7 to 11 codes above the hybrid bench's least-residual code at
each corner (32, 22, 23 and 42), because the lane's line carries the
resistive tail that the hybrid's 50 Ω load lacks. The command line of
``benches/lane/lane.py`` runs alone with rep 32, pk 6 and dly 73, the tt
figures of the block benches.

6. Block figures
================

The figures below come from the block benches on the schematic, each run
with ``make bench-NAME CORNER=...``, one ngspice run at a time. Each table
names the corners and the run. Clock and data inputs come from 15 ps edges through
50 Ω, and each block is loaded by its next stage or a copy of that stage's
input devices.

6.1 Serialiser
--------------

The 8:4 rank captures d0..d3 on ck2 rising and d4..d7 on ck2 falling. The
4:1 stage retimes each q_i on a 4 GHz phase and selects it with three-stack
slot gates. The doutb stage is a copy of the dout stage. The serialiser bench (``make bench-tx``) sends 62 PRBS7 words and
gives the figures below at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Bit errors over 472 bits, serial order d0 first
     - 0
     - 0
     - 0
     - 0
   * - Retiming margin (budget 10 ps or more)
     - 76.3 ps
     - 80.6 ps
     - 79.3 ps
     - 73.2 ps
   * - dout against inverted doutb skew, worst rising and falling dout
     - −0.83 ps and +0.74 ps
     - +0.75 ps and −0.87 ps
     - −0.76 ps and +0.72 ps
     - −1.11 ps and +0.94 ps
   * - Data-dependent jitter on dout, peak to peak
     - 5.3 ps
     - 9.7 ps
     - 6.7 ps
     - 3.9 ps
   * - Duty error on dout, rising minus falling crossing
     - −0.53 ps
     - +0.29 ps
     - −0.43 ps
     - −0.86 ps
   * - Latency from word launch to the d0 edge at dout
     - 420.7 ps
     - 434.0 ps
     - 428.2 ps
     - 411.9 ps
   * - Power of tx_mux84 and tx_ser41 with clock buffers
     - 0.105 mW
     - 0.090 mW
     - 0.083 mW
     - 0.128 mW

The skew misses ±1 ps at ff_cold by 0.11 ps. Because dout rises through a
PMOS while doutb falls through an NMOS, the rise and fall balance set at tt
moves with the corner's P/N ratio.

The table above is from the bench with equal 8/8-fin loads. With the lane's
own next stages (tx_driver with every segment on, on dout, and tx_replica at
rep 32, on doutb), the bench at 16 words on commit 57f0237 gives the worst
skews below, and ``doc/results/serialiser_load.csv`` has every figure at
both loads. The lane's loads move the rising-dout skew by about +0.2 ps and
the falling one by about −0.2 ps, so the miss moves to ss_hot (−1.11 ps on
falling dout, row serialiser_skew of ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Worst skew, rising / falling dout
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Equal 8/8-fin loads, 16 words
     - −0.84 / +0.72 ps
     - +0.74 / −0.86 ps
     - −0.76 / +0.70 ps
     - −1.11 / +0.93 ps
   * - The lane's own loads, 16 words
     - −0.62 / +0.50 ps
     - +0.99 / −1.11 ps
     - −0.51 / +0.45 ps
     - −0.89 / +0.72 ps

6.2 Driver, replica and subtractor
----------------------------------

Eight 400 Ω SST segments, each 350 Ω·kr of resistor behind its output
devices, give 50 Ω at tt. The seg code switches enable devices at the
sources of each segment's output devices. A four-tap inverter chain spreads
the segments' turn-on, two segments a tap, which sets the pad edge from
FinFET stages alone. The replica copies the chain and all eight pre-drivers
with the same wire loads, one leg for each segment. Its output branches are
scaled copies of the driver's, and dummy gate load fills each gate net to
the driver's size. The fixed branches carry 3/16 of the driver and the
binary trim branches add up to 1/8, so code 32 is the quarter scale. A trim
branch that is off parks on a rail, so the replica's resistance and edge do
not change with the code. The replica's load is a resistor pair (655 and
568 Ω·kr, which rest rep below V_M by the subtractor's lift of the pad) and
a FinFET gate pair of about 18 fF, a quarter of the pad's capacitance less
what the branches already carry. That capacitance was sized at tt and
checked at every corner. The subtractor sums pad and rep through 1.5 kΩ each
with a 1.923 kΩ pull-up.

The hybrid bench (``make bench-hybrid``) drives din and dinb with ideal
complementary edges and terminates the pad in 50 Ω with its 120 fF, so the
far-pad reflection and the line tail appear only in the lane. It trims rep
for the least residual, then times the replica against the pad at rep codes
0, 32 and 63. Skew is the replica's V_M crossing less the pad's, for the
replica's inverted edge. The figures below are from one run at each corner
on commit 3e0b729.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - rep code of least residual
     - 32
     - 22
     - 23
     - 42
     -
   * - Skew, pad rising, rep 0 / 32 / 63 (ps)
     - 0.23 / 0.16 / 0.07
     - −0.42 / −0.45 / −0.47
     - −0.28 / −0.26 / −0.27
     - 0.81 / 0.69 / 0.52
     - ±1
   * - Skew, pad falling, rep 0 / 32 / 63 (ps)
     - 0.14 / −0.02 / −0.07
     - 0.95 / 0.76 / 0.74
     - 0.47 / 0.36 / 0.39
     - −0.32 / −0.48 / −0.57
     - ±1
   * - Largest edge move over rep 0, 32, 63 (ps)
     - 0.16
     - 0.18
     - 0.11
     - 0.17
     - 0.5
   * - Pad edge 20–80 %, rising / falling (ps)
     - 21.8 / 22.9
     - 28.4 / 29.2
     - 24.5 / 25.7
     - 18.0 / 19.1
     - 24 to 30 at ss, 30 elsewhere
   * - Settling to 5 % after the crossing (ps)
     - 17.7 / 20.3
     - 21.8 / 24.5
     - 19.5 / 22.2
     - 15.2 / 17.6
     - 62.5
   * - Driver resistance, pull-up / pull-down (Ω)
     - 49.8 / 50.3
     - 59.3 / 59.3
     - 57.6 / 58.0
     - 40.6 / 42.5
     - 40 to 60
   * - Own pad swing, PRBS7 (mV pk-pk)
     - 350.3
     - 303.4
     - 310.1
     - 400.4
     -
   * - Residual echo at the trained code
     - 5.7 %
     - 8.4 %
     - 8.6 %
     - 5.9 %
     -
   * - Power, driver / replica with its load (mW)
     - 2.31 / 1.67
     - 1.90 / 1.36
     - 1.86 / 1.32
     - 2.86 / 2.09
     -

The residual here is the replica's share alone. In quiet mode the pad sits
at 50.3 Ω (tt), 60.0 Ω (ss_hot) and 42.0 Ω (ff_cold), from an operating
point at each. din and dinb each load tx_ser41 with one inverter of 9 PMOS
and 4 NMOS fins, 0.86 fF with the input low and 0.63 fF high at tt, wire
included. The driver has 212 devices and the replica 346, of which 18 and
14 decode static codes.

The return-loss deck (``benches/rl.sp``, run by signoff as bench rl) gives
the smallest return loss from 10 MHz to 8 GHz at the default code, the worse
of din high and din low. Its operating point comes from a 2 ns transient
from zero. The figures are from ``signoff sim signoff/lane.toml rl`` at the
four corners on commit e88f69f.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - rl_db
     - 13.49
     - 12.66
     - 12.87
     - 13.16

The row's 10 dB at the slow corners is met. The 13 dB stretch goal is missed
at both slow corners, where the driver sits at 58 to 59 Ω.

6.3 Amplifier
-------------

Each stage's load is a fixed resistor in parallel with four binary PMOS
segments switched by pk, each a slvt switch at the R_L–L_p node with its
resistor toward vdd, then L_p down to the output. This is the inverted
R_L–L_p order of "A DC-to-44-GHz 19dB Gain Amplifier in 90nm CMOS Using
Capacitive Bandwidth Enhancement" (ISSCC Digest of Technical Papers, paper
28.2), so the switches' capacitance C_p sits at the R_L–L_p node and the
stage follows its equation (2). The tail is switched with the same code so
that gain stays within about 2 dB over the codes. Each segment is a switch in
series with a resistor, rather than a bare triode device, because a triode
device of the needed conductance has too little capacitance for C_p.

The amplifier bench (``make bench-amp``) extracts R_L, L_p, C_p and C_L of
each stage from AC runs and gives the bandwidth and ripple that equations
(1) and (2) predict from them. The table below is from one run at tt on
commit e88f69f, with per-stage values for stage 1 / stage 2. The stages run
at twice their first current and half their first load, to drive the 48-fin
slicer inputs.

.. list-table::
   :header-rows: 1

   * - pk
     - Gain (dB)
     - BW (GHz)
     - Ripple (ps)
     - C_p/C_L
     - m
     - Eq. (1) BW (GHz)
     - Eq. (2) BW (GHz)
   * - 0
     - 11.97
     - 20.5
     - 0.85
     - 0.23 / 0.21
     - 0.24 / 0.22
     - 26.9
     - 18.3
   * - 3
     - 12.56
     - 21.3
     - 0.75
     - 0.34 / 0.32
     - 0.31 / 0.29
     - 38.5
     - 19.1
   * - 6
     - 12.38
     - 23.4
     - 0.60
     - 0.38 / 0.40
     - 0.38 / 0.38
     - 56.7
     - 20.9
   * - 9
     - 11.91
     - 25.4
     - 0.51
     - 0.45 / 0.47
     - 0.46 / 0.47
     - 65.0
     - 22.7
   * - 12
     - 11.36
     - 27.6
     - 0.44
     - 0.49 / 0.56
     - 0.55 / 0.57
     - 67.9
     - 24.7
   * - 15
     - 10.79
     - 27.9
     - 0.46
     - 0.59 / 0.67
     - 0.65 / 0.69
     - 68.5
     - 25.2

Equation (2) tracks the measured bandwidth within about 3 GHz, while
equation (1) predicts two to three times the bandwidth, which is the error
that sizing from equation (1) would make. At the middle code 6, R_L·C_L is
3.8 ps and 4.7 ps for the two stages, and the amplifier draws 0.82 mW. The
same bench over all 16 codes at each corner (same commit) gives the figures
below.

.. list-table::
   :header-rows: 1

   * - Figure, all 16 codes
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain (dB)
     - 10.8 to 12.6
     - 9.0 to 10.6
     - 12.2 to 14.5
     - 11.6 to 13.2
   * - Smallest bandwidth (GHz)
     - 20.5
     - 19.3
     - 18.3
     - 22.0
   * - Largest group delay ripple (ps)
     - 0.85
     - 0.98
     - 1.15
     - 0.72
   * - m
     - 0.22 to 0.69
     - 0.22 to 0.63
     - 0.21 to 0.64
     - 0.22 to 0.73
   * - Output common mode at pk 15, lowest (V)
     - 0.530
     - 0.475
     - 0.476
     - 0.585
   * - Largest power (mW)
     - 1.31
     - 1.18
     - 1.17
     - 1.41

6.4 Slicer, deserialiser and divider
------------------------------------

The slicer is a StrongARM latch with a 48-fin input pair, an inverter on
each output and a NOR SR latch. Its threshold trim has binary legs from each
integration node to a leg node, a sign switch and a shared foot on the
clock, which keeps the trim current out of the tail. vsign = 1 raises the
threshold. The divider is two C2MOS toggle flops. The deserialiser retimes
the even stream on cksb, samples both streams on both ck4 edges and retimes
the words on ck2. The deserialiser bench (``make bench-deser``) drives two
real slicers through 360 Ω at 10 mV and at 250 mV differential.

The table below was measured with the first, 8-fin slicer. The bench was
run again with the 48-fin slicer at tt, ss_cold and ff_cold with no bit
error, but its margins were not recorded, so they are listed as open. The
slicer offset and the trim's range and step with the 48-fin slicer are in
section 8.

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 mV
     - 250 mV
   * - Bit errors over 160 bits, bit order d0 first
     - 0
     - 0
   * - Slicer clock to output, mean (min to max)
     - 42.9 ps (38.4 to 47.4)
     - 32.7 ps (28.2 to 37.3)
   * - Margin of the cksb retiming
     - 26.4 ps
     - 36.3 ps
   * - Margin of the ck4 rank
     - 48.8 ps
     - 51.6 ps
   * - Margin of the ck2 rank
     - 81.6 ps
     - 81.6 ps

rx_d[7:0] changed 28 to 35 ps after ck2 rose with the first slicer.

6.5 Forwarded clock and delay line
----------------------------------

rx_fwdclk terminates each wire in 50 Ω to an on-chip V_M, shifts the input
resistively to about 0.47 V, and feeds a CML pair on vbn, two CMOS chains
with keepers and a continuous duty corrector that averages ck8 and ck8b.
rx_clkdly has two copies of one path, for cks and cksb, with one shared
static decoder. Each path is a chain of 16 equal stages (one inverter pair
each) with an interpolator of eight units between adjacent taps. The even
bus carries an even tap and the odd bus the next odd tap, and dly[2:0]
moves the units from one bus to the other in a direction that dly[3] turns,
so a change of the upper bits moves only the bus whose weight is zero. Every
step is an eighth of one chain stage, so the steps follow the corner
together and the line is monotonic by construction. rx_clkdly has 684
devices, 256 of them static decode.

The clock bench (``make bench-clock``) drives the pair through 50 Ω and a
35 Ω stand-in series resistor onto the lane's pad and ESD load (120 fF),
which gives about 258 mV and 10 ps edges at the pads at tt. It holds each
code for three periods (five after a change of the upper bits) and times the
last cks edge. The figures below are from one run at each corner (run 2 of
the clock branch, on the netlist of commit 3e0b729). tt and ss_cold were
swept over codes 0 to 16 only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Codes swept
     - 0–16
     - 0–127
     - 0–16
     - 0–127
   * - Range (ps)
     - 19.0 (16 steps)
     - 189.4
     - 21.5 (16 steps)
     - 119.8
   * - Largest step, codes 5 and up / all codes (ps)
     - 1.44 / 1.58
     - 1.77 / 2.92
     - 1.85 (all)
     - 1.15 / 1.15
   * - Smallest step (ps)
     - 0.98
     - 1.07
     - 1.12
     - 0.79
   * - Monotonic
     - yes
     - yes
     - yes
     - yes
   * - Clock pads to ck8 (ps)
     - 48.3
     - 61.6
     - 55.7
     - 44.5
   * - Clock pads to cks at dly 0 (ps)
     - 115.4
     - 142.4
     - 132.8
     - 97.5
   * - ck8 duty error (ps)
     - 1.12
     - 1.82
     - 1.61
     - 0.80
   * - cks duty error (ps)
     - 5.3
     - 11.6
     - 8.8
     - 3.9
   * - cksb rising edge from half a period after cks, settled / worst code (ps)
     - 0.00 / 1.22
     - 0.66 / 5.51
     - 1.14 / 1.52
     - 0.00 / 0.02
   * - cks edge, 20–80 % (ps)
     - 23.8
     - 30.5
     - 27.9
     - 17.4
   * - Power of rx_fwdclk / rx_clkdly (mW)
     - 0.33 / 0.50
     - 0.28 / 0.42
     - 0.27 / 0.40
     - 0.40 / 0.61

The steps at codes 1 to 4 are larger at every corner (2.92, 2.46, 1.87 and
1.72 ps at ss_hot, against 1.58 to 1.67 ps at the same interpolator
positions of codes 17 to 20). This is start-up drift of the forwarded clock
receiver after the 1.5 ns lead of that run. The committed bench leads by
3 ns, and that version was not run.

The range misses the plan at ff_cold. Clock pads to cks at dly 0 spreads by
44.9 ps over the corners, so the plan asks for 170 ps, and ff_cold has
119.8 ps, just short of 2 UI. Every step is a fraction of a FinFET stage,
which is 1.57 to 1.66 times slower at ss_hot than at ff_cold, so with the
largest step held to 2 ps at ss_hot no such line exceeds about 140 ps at
ff_cold. A step locked to the clock period (a DLL that locks the 16 stages to
1.5 periods) would give about 1.5 ps steps and 186 ps at every corner. It
is not built. The sampling edges (cks and cksb rising) are within 1.2 ps of
half a period apart except at one code at ss_hot, but cks's duty is off by
up to 11.6 ps, because the buses rise and fall at different rates. The
slicers and the divider use rising edges only. A change of the upper code
bits can still drop one cks edge while the decoder settles, which can slip
the divider's phase while training steps dly.

The table is from the netlist before rx_fwdclk's converters and keepers were
resized for the crossed corners (failure 3.20). The clock bench's settle run
on the resized netlist gives ck8 duty errors of 1.06, 1.72, 2.12 and 0.81 ps
and cksb spacings of 0.01, 0.36, 2.41 and 0.00 ps at tt, ss_hot, ss_cold and
ff_cold over 8 to 10 ns. ss_cold's corrector is still moving there, and over
18 to 20 ns it reads 1.33 ps and 0.00 ps. The delay sweep was not run again.

7. Results against the specification
====================================

Every row of the specification is judged by ``signoff run
signoff/lane.toml`` at the corners it names. A figure from the transistor
schematic was simulated on the twelve blocks at that corner, a figure of the
model on Parameters that the same bench extracted there, and a figure of the
logic in Icarus or through the OpenROAD flow. ``tools/spec_table.py`` writes
the table from the run folder. The flow rows are judged on the routed
layout of one lane controller (section 10.2).

.. include:: results/spec_rows.rst

8. Lane
=======

The lane bench (bench lane of ``signoff/lane.toml``, ``python3
benches/model/model.py --lane``) is the model bench run on to the
transistor lane. At its corner it runs the block simulations, builds the
model, trains both ends' RTL on the model in Icarus at the phase of our data
that the model finds worst, and then runs the slice in transistors
(``spice/lane.sp`` with all twelve blocks) with the codes that training
found. The slice sits on the coupled channel with 120 fF pads at both ends
of every wire, the far end's 50 Ω source with 15 ps edges and its ideal
replica, the forwarded clock pair launched a quarter period after the far
data, and neighbour sources with their own PRBS7 seeds at both ends of both
neighbour wires. Our data enters as d[7:0] words and the TX clocks come from
15 ps edges through 50 Ω. The decks start from the front end's settled state
and run with KLU at a 2 ps step.

The bits are split over two decks that run side by side. In the echo deck
the far end and the neighbours stay quiet for 40 UI, which give the echo
figures and our own edge, and then send. In the duplex deck both directions
run from the start. Between them the decks compare 127 PRBS7 positions in
each direction after an alignment search: rx_d[7:0] read on the falling
edge of rclk against the far end's PRBS7, and the far end's v(pad) − v(rep)
sampled at its eye centre against ours. The figures are defined below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - errors, bits
     - errors of both directions summed, and the smaller count of bits compared
   * - echo_pct
     - 100 × residual pk-pk of subp − subn over 40 UI with the far end quiet,
       over (subtractor gain × own pad swing), the swing taken between the
       mean high and low pad levels at the eye centre
   * - replica_skew_ps
     - median rep crossing against pad crossing at V_M, the worse edge
   * - pad_edge_20_80_ps, pad_settle_ps
     - our pad's 20–80 % time (median) and the longest time from a V_M
       crossing to within 5 % of the level one UI later, on edges between
       runs of two bits or more, far end quiet
   * - eye_height_mv, eye_width_ui
     - eye of outp − outn folded on the sampling grid that cks and cksb set,
       with the far end's known bits, over both decks
   * - far_eye_mv
     - eye of the far end's bench receiver (pad less its own ideal
       transmission) at its sampling instants
   * - energy_pj_per_bit
     - charge from the slice's vdd over the window with both directions on,
       plus the charge that each bench source puts into its TX clock or
       data pin on rising edges, times VDD, over the bits sent in the window
   * - model_error_pct
     - 100 × \|model − transistor\| / transistor eye height at the slicer
       input, the model run without noise, jitter or offset on the same
       bits, codes and phase

The table below gives the lane's figures from the lane benches of the
sign-off run on a clean clone of commit bdc91ae. Each corner
simulated about 258 UI in its two decks. Limits are the specification's, at
the corners its rows name. Every figure is from the transistor schematic
except the model's, and no layout exists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Bit errors, our receiver / far end
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
   * - Bits compared each way
     - 127
     - 127
     - 127
     - 127
     - 127 or more
   * - Residual echo (far end quiet)
     - 13.6 %
     - 15.7 %
     - 16.1 %
     - 14.5 %
     - 20 % at ss
   * - Own pad swing
     - 377 mV
     - 318 mV
     - 332 mV
     - 416 mV
     -
   * - Replica skew against the pad
     - −1.41 ps
     - −3.49 ps
     - −2.38 ps
     - −2.20 ps
     -
   * - Own pad edge 20–80 % / settling
     - 24.9 / 31.3 ps
     - 31.2 / 33.5 ps
     - 27.8 / 33.1 ps
     - 21.3 / 28.5 ps
     -
   * - Eye height at the slicer input
     - 328 mV
     - 269 mV
     - 394 mV
     - 358 mV
     - 70 mV at ss
   * - Eye width at the slicer input
     - 0.85 UI
     - 0.90 UI
     - 0.91 UI
     - 0.91 UI
     - 0.5 UI at ss
   * - Sampling margin
     - 26.5 ps
     - 27.5 ps
     - 27.3 ps
     - 27.1 ps
     -
   * - Far end's eye (bench receiver, at its pad)
     - 236 mV
     - 154 mV
     - 184 mV
     - 253 mV
     -
   * - Energy per bit, slice / sources / total
     - 0.374 / 0.001 / 0.375 pJ
     - 0.315 / 0.001 / 0.316 pJ
     - 0.306 / 0.001 / 0.307 pJ
     - 0.456 / 0.002 / 0.458 pJ
     - 1.5 pJ at tt
   * - Subtractor gain
     - 0.368
     - 0.369
     - 0.368
     - 0.368
     -
   * - Model eye height, same bits and codes
     - 333 mV
     - 285 mV
     - 411 mV
     - 313 mV
     -
   * - model_error_pct
     - 1.3 %
     - 6.1 %
     - 4.3 %
     - 12.7 %
     - 20 %

The lane carries PRBS7 both ways at every corner with no error over 127
positions each way, with the codes that training found. A short run proves
no low error rate, and ngspice's devices are silent in transient, so these
counts say only that the bits simulated were right. The edge figures are
measured with the far end quiet, so the line's reflection and resistive tail
are in them, and the settling is taken against the level one UI after the
crossing.

The model now carries the amplifier's large-signal curve, and its eye on the
lane's bits and codes lies within 1.3 to 12.7 % of the transistor eye, the
model below at ff_cold, where the amplifier's compression depends on the
bits before (failure 6.4). The far end's bench receiver sees 154 to 253 mV
at its pad. In the run before the phase sweep was refined, ss_hot ran at
0.75 UI and the far end's eye there was 15.7 mV without error, which the
linear far-end model does not predict, so the far direction's worst phase
in transistors is not known (``signoff/pending``, row far_eye).

The model bench's own figures at each corner come from the same runs and
are below. The statistical eye is an estimate at 1e-15 for a lane in a row
of 16. The echo parts are in percent of the own swing and are the model's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Statistical eye height (stat_eye_mv)
     - 221 mV
     - 169 mV
     - 289 mV
     - 203 mV
     - 35 mV
   * - Statistical eye width
     - 0.78 UI
     - 0.79 UI
     - 0.77 UI
     - 0.81 UI
     -
   * - Far end's eye in the model
     - 203 mV
     - 137 mV
     - 158 mV
     - 225 mV
     -
   * - Echo: main cursor / reflection / tail / total
     - 0.9 / 13.0 / 2.2 / 14.8 %
     - 1.8 / 13.8 / 1.9 / 14.4 %
     - 0.2 / 14.0 / 2.3 / 15.4 %
     - 0.8 / 13.9 / 2.4 / 14.5 %
     -
   * - Amplifier gain at the trained pk
     - 12.4 dB
     - 10.5 dB
     - 14.3 dB
     - 13.1 dB
     - 6 dB at ss
   * - Amplifier bandwidth at the trained pk
     - 25.3 GHz
     - 24.0 GHz
     - 22.9 GHz
     - 25.7 GHz
     - 14 GHz at ss
   * - Group delay ripple at the trained pk
     - 0.49 ps
     - 0.54 ps
     - 0.61 ps
     - 0.53 ps
     - 3 ps at ss
   * - Front-end noise at the slicer, rms
     - 4.16 mV
     - 4.18 mV
     - 4.57 mV
     - 3.70 mV
     -
   * - Slicer offset, 3σ of 20 seeds (tt)
     - 22.0 mV
     -
     -
     -
     - 30 mV at tt

The mismatch loop runs at tt only, and the other corners take its σ. The
threshold trim's step is 1.66 to 2.12 mV over codes 0 to 32. The trim bends
above code 32, so its range at codes ±63 is well short of twice the range at
±32 (93 mV against 57 mV at xs_cold_hv) and misses the plan's ±130 mV at
every corner.

The statistical eye and the bathtub at every corner, from the same runs'
Parameters and codes (``make plots-corners``), are below, with the tt eye and
bathtub on their own after them.

.. image:: plots/stat_eye_corners.png

.. image:: plots/bathtub_corners.png

.. image:: plots/stat_eye_tt.png

.. image:: plots/bathtub_tt.png

The training trace of the tt run is below. The far end trains on its own
copy of the model, and the steps of the two ends interleave on the
handshake.

.. image:: plots/training_trace.png

8.1 Energy by block
-------------------

The energy per transmitted bit is split by block below, at tt with both
directions on and the codes of the tt lane in the sign-off run on commit
8d9e9fa. ``make energy-blocks`` (``benches/studies/energy_blocks.py``) runs
the lane bench's duplex deck with every block of lane_tx and lane_rx fed
from vdd through its own 1 mΩ resistor, over 128 UI, one PRBS7 period of
every stream. The run on commit 5ba63ab (``doc/results/energy_blocks.csv``,
transistor schematic, 726 CPU s) made no bit error in 108 positions each
way. The blocks add up to the whole supply within 0.002 %, and the total of
0.374 pJ/bit lies 0.17 % below the lane bench's figure in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Block
     - Energy (fJ/bit)
     - Share
   * - tx_mux84
     - 0.8
     - 0.2 %
   * - tx_ser41
     - 5.8
     - 1.6 %
   * - tx_driver
     - 139.5
     - 37.3 %
   * - tx_replica
     - 99.6
     - 26.6 %
   * - rx_sub
     - 18.8
     - 5.0 %
   * - rx_amp
     - 44.1
     - 11.8 %
   * - rx_bias, with the 20 µA reference
     - 0.9
     - 0.2 %
   * - rx_slicer, even and odd
     - 4.6 and 4.9
     - 2.5 %
   * - rx_deser
     - 3.2
     - 0.9 %
   * - rx_fwdclk
     - 20.3
     - 5.4 %
   * - rx_clkdly
     - 28.3
     - 7.6 %
   * - rx_clkdiv
     - 2.2
     - 0.6 %
   * - TX clock and data inputs (bench sources)
     - 1.4
     - 0.4 %
   * - Total
     - 374.3
     - 100 %

The driver and the replica take 64 % of the energy, the replica 71 % of
the driver's share. The split inside each of them (legs, pre-drivers and
copies for the timing match) was not measured. rx_bias has no device on vdd, so its share is
the reference current.


8.2 Worst phase
---------------

Our data and the far end's meet on the wire at any phase. The model bench
sweeps our data's phase against the far end's over one UI in steps of
1/16 UI at every corner, for both directions, and keeps the phase where the
smaller of the two eyes is worst. Training and the transistor lane then run
at that phase, so the rows are judged there. The table below is from the
lane benches of the sign-off run (section 11). The swept eyes are the
model's worst-case heights without noise, our eye at the slicer input and
the far end's at its receiver, and the last row is the transistor lane at
the kept phase.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Kept phase (UI)
     - 0.6875
     - 0.6875
     - 0.875
     - 0.375
   * - Our eye / far end's eye at the kept phase (model, mV)
     - 272 / 203
     - 213 / 137
     - 337 / 158
     - 256 / 225
   * - Our worst eye (model, mV at UI)
     - 251 at 0.375
     - 213 at 0.625
     - 291 at 0.5
     - 237 at 0.5625
   * - Far end's worst eye (model, mV at UI)
     - 203 at 0.6875
     - 137 at 0.6875
     - 158 at 0.875
     - 225 at 0.375
   * - Our eye / far end's eye at the kept phase (transistor, mV)
     - 328 / 237
     - 268 / 154
     - 397 / 184
     - 377 / 253

The far end's eye sets the kept phase at every corner. A second phase is not
run in transistors.

8.3 Drift after training
------------------------

The clock path is CMOS and the data path is resistor-loaded CML, so the
sampling point moves against the eye when the die's temperature or supply
changes after training. ``make drift`` runs the model with the codes trained
at one corner on the Parameters of another (``benches/studies/drift.py``).
The table below is from that target on the Parameters and codes of the
lane bench's sign-off run on a clean clone of 33ac3cd, with the model as it
stood at 7a2591f (before the amplifier's curve), and from model bench runs
at tt_lv and tt_hv (tt at 0.665 V and 0.735 V, ``benches/studies/studies.toml``).
The shift is the sampling point's distance from the eye's centre, positive
when late. Architecture section 5.3 allows 2 ps of phase error after the
dly scan plus half of the 0.1 UI by which the eye's budget exceeds the
0.5 UI row, 5.1 ps in all.

.. list-table::
   :header-rows: 1

   * - Codes trained at, run at
     - Shift (ps)
     - Margin early, late (ps)
     - stat_eye (mV)
     - Over the margin
   * - ss_cold, ss_hot
     - +23.0
     - 47.6, 1.7
     - 19.2
     - yes, and below the 35 mV row
   * - ss_hot, ss_cold
     - −21.2
     - 2.9, 45.2
     - 67.5
     - yes
   * - tt, tt_lv
     - +5.6
     - 29.8, 18.6
     - 231.9
     - yes, by 0.5 ps
   * - tt, tt_hv
     - −4.1
     - 19.8, 28.0
     - 273.8
     - no

The clock path slows by about 24 ps from −20 to 105 °C at ss, 12 ps in its
fixed part and 12 ps in the delay line at the trained code, and by about
1 ps for each 1 % of VDD at tt. No stage count can match it to the data path
(design review, finding 4), so the lane controller re-centres the phase in
mission mode (section 5.1). The worst case was run in transistors at ss_hot
with ss_cold's codes, first as trained and then as re-centred by the RTL
(``tb/train.py --drift``, which trains on ss_cold's Parameters, switches
both ends to ss_hot's in mission mode and lets the re-centre run). The two
runs are ``signoff sim benches/studies/studies.toml lane --corner ss_hot -D
lane_args="--codes FILE"`` on commits 7a2591f and cde29da, at the model's
worst phase of 0.6875 UI.

.. list-table::
   :header-rows: 1

   * - Figure (transistor schematic, ss_hot)
     - ss_cold's codes (dly 58)
     - Re-centred (dly 43)
   * - errors in 127 bits each way
     - 1 (our receiver)
     - 0
   * - eye_height_mv
     - 278.7
     - 269.1
   * - eye_width_ui
     - 0.566
     - 0.905
   * - sampling_margin_ps
     - 4.1
     - 26.7
   * - echo_pct
     - 16.3
     - 16.3
   * - far_eye_mv
     - 153.7
     - 153.7

The re-centre put our dly at 43 and the far end's at 44, where the model's
eye centre at ss_hot is 43. The reverse case, ss_hot's codes at ss_cold,
re-centres to dly 58 (far end 57) against the model's 57, and was run in the
model only.

8.4 Crossed corners
-------------------

Each block's shortest bench ran once at the crossings of the specification's
ranges that the locked corners do not hold (``make crossed``, corners in
``benches/studies/studies.toml``): the slow process cold at the high supply, the
fast process hot at the low supply, and passives against transistors. The
figures come from the transistor schematics of the blocks, with the benches
at commits b6384dc to d553cd0 of the crossed-corner work, and every one of
them, misses too, is in ``doc/results/crossed_corners.csv`` with its
command, written by ``tools/crossed_table.py``. The main figures are below,
with misses in bold.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - xs_cold_hv
     - xf_hot_lv
     - xf_cold_khi
     - xs_hot_klo
     - xs_cold_klo
   * - Corner (process, VDD, temp, kr)
     - ss, 0.735, −20, 1.15
     - ff, 0.665, 105, 0.85
     - ff, 0.735, −20, 1.15
     - ss, 0.665, 105, 0.85
     - ss, 0.665, −20, 0.85
   * - Serialiser errors, retiming margin ps (≥ 10)
     - 0, 77.4
     - 0, 75.6
     - 0, 73.3
     - 0, 80.8
     - 0, 79.5
   * - Replica skew, pad rising, rep 0/32/63 (±1 ps)
     - 0.15/0.11/0.05
     - 0.55/0.41/0.27
     - **1.51/1.32**/0.99
     - −0.98/**−1.02/−1.01**
     - −0.67/−0.68/−0.66
   * - Pad edge 20–80 % rise, fall (ps)
     - **22.4, 23.6**
     - 22.1, 23.1
     - 18.5, 20.0
     - 28.2, 28.8
     - 24.3, 25.3
   * - Driver pull-up, pull-down (Ω)
     - 56.7, 57.3
     - 42.8, 43.4
     - 53.2, 56.7
     - 46.2, 46.2
     - 44.4, 44.8
   * - Echo, replica residual at trim (%, ≤ 20)
     - 8.1
     - 5.9
     - 9.4
     - 5.9
     - 6.9
   * - Amplifier gain over the 16 pk codes (dB, ≥ 6)
     - 12.1–14.7
     - 7.8–8.9
     - 16.2–18.0
     - **4.4–5.9**
     - 7.5–9.7
   * - Amplifier bandwidth (GHz, ≥ 14), ripple (ps, ≤ 3)
     - 17.9, 1.23
     - 24.4, 0.52
     - 15.1, 1.97
     - 28.8, 0.33
     - 27.3, 0.39
   * - Slicer trim range (mV)
     - ±92
     - ±110
     - ±96
     - ±118, **not monotonic**
     - ±78
   * - Deserialiser errors at 10 mV, margin (ps)
     - 0 of 64, 29.1
     - 0 of 72, 33.5
     - 0 of 64, 38.8
     - **9 of 64**, 21.8
     - 0 of 64, 25.5
   * - ck8 duty error (ps, ≤ 2.5)
     - 4.64 (1.19)
     - 1.15
     - 2.10 (0.79)
     - 2.04
     - 1.45
   * - Return loss (dB, ≥ 10)
     - 12.95
     - 13.26
     - 13.07
     - 13.54
     - 13.50

The duty errors are from the clock bench's settle run with rx_fwdclk as
mended (failure 3.20, commit 06b25b0), read over 8 to 10 ns, and in
parentheses over 18 to 20 ns where the corrector was still moving at 10 ns.
Before the mend, rx_fwdclk divided the 8 GHz clock by three at xs_cold_klo,
so that corner had no receive clock. Its converters now carry 8-fin
pull-ups and its first keepers 2 fins, and it holds 8 GHz there down to
kr = 0.80 in a deck of rx_fwdclk alone. At the locked corners the settle
run moved by 0.5 ps at most, except ss_cold, whose 10 ns figures read
0.51 ps worse on ck8's duty and 1.27 ps worse on cksb's spacing while the
corrector settles (1.33 ps and 0.00 ps at 20 ns). At xs_hot_klo the amplifier's gain falls below 6 dB, because its tail current
is mirrored from the fixed 20 µA reference at the IP boundary while its
loads follow kr, so the gain goes as the square of kr. The replica's rising
skew spans 2.5 ps over the nine corners, because the replica's resistor
load follows kr and the line does not. The pad edge at the slow process
spans 22.4 to 29.2 ps. At a 10 mV input the even slicer misses the first 1
after a run of zeros, which the locked ss_hot shows as well (12 errors in
80 bits). Each is on ``signoff/pending`` with its cause. No lane was run at a
crossed corner.

8.5 Doubled wire loads
----------------------

Nothing analog is drawn on ASAP7, so the lane is judged with every local
net load doubled (wire = 2) in place of layout. ``make wire2`` runs the lane
bench and the return-loss deck at the four corners with wire = 2
(``benches/studies/studies.toml``), and ``make margin-table`` writes the table below
from that study and a sign-off run. The wire = 2 figures are from ``make
wire2`` on a clean clone of commit 7854a2d, before rx_fwdclk was mended
(section 8.4). The wire = 1 figures are from the sign-off run named in
section 11. All are from the transistor schematics and the model, as each row
says.

At tt_w2, ss_cold_w2 and ff_cold_w2 every row holds. At ss_hot_w2 our
receiver made 23 errors in 127 bits while the slicer input on the sampling
grid had none. rx_deser's even retiming flop kept the previous even bit,
because the slicer's rising output came up to 11 ps later (64.9 ps after cks
against 53.7 ps) while the flop's two clock phases, taken from cksb and cks,
are 10.6 ps apart (failure 3.21). The residual echo there rose to 22.7 %
with the replica 4.0 ps early against the pad, and our pad's swing fell to
242 mV against 318 mV at wire = 1. The clock path's delay grows by 11 to
15 % at every corner, which the trained dly absorbs, and the amplifier's
bandwidth falls by up to 15 % (tt) with its ripple up by half, both inside
their rows. The blocks that lose the most are rx_deser's even retiming, the
driver and replica at ss_hot, and the clock path. ss_hot_w2 stands on
``signoff/pending`` (row wire_load_study).

.. include:: results/margins.rst

8.6 Timing mismatch
-------------------

``make mismatch-timing`` runs 20 fixed seeds at tt, with delvtrand on every
device of the cells that a timing figure depends on (architecture, section
2). ck8's duty error after the corrector carries mismatch in rx_fwdclk (33
devices). The replica's skew against the pad carries it in tx_driver,
tx_replica and tx_ser41's output stages (574 devices), with every leg and
helper cell drawing its own values. The figures below are in ps, from the
transistor schematics, and 3σ is taken about the mean.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Mean
     - σ
     - 3σ
     - Budget
   * - ck8 duty error
     - 1.12
     - 0.17
     - 2.33
     - **7.00**
     - 3σ ≤ 2.5
   * - ck8b duty error
     - 1.12
     - 2.07
     - 2.31
     - **6.91**
     - 3σ ≤ 2.5
   * - Skew, pad rising
     - −0.66
     - −0.64
     - 0.60
     - **1.79**
     - ≤ 0.5
   * - Skew, pad falling
     - 0.79
     - 0.72
     - 0.57
     - **1.72**
     - ≤ 0.5

Both miss their budgets. The corrector's preamplifier pair (Nea and Neb, 4
fins each) explains 87 % of the variance of ck8 − ck8b, at −0.22 ps a mV. The
skew is shared by the driver's and the replica's tap chains and the
serialiser's output stages, with no single cell dominating. The skew run
drives the serialiser's output stages from 50 Ω sources with 15 ps edges,
which puts the nominal skew at −0.66 and +0.79 ps against +0.16 and −0.02 ps
in the hybrid bench, and four seeds of 20 fall outside the hybrid bench's
±1 ps on each polarity. The loops cost 5340 CPU s.

9. Model
========

The model (``fesduplex/model.py`` and ``fesduplex/stateye.py``) takes every
parameter from block runs at the same corner, made by the model bench:
the far end's pulse through the channel, pads, rx_sub and rx_amp at every
pk code, our driver's pulse at the far end's receiver and the far end's own
edges returned from our pad, our echo's pulse at rep 0, 32 and 63 (linear in
between), NEXT and FEXT, the clock path's delay at five dly codes, the
front end's noise from .noise, the amplifier's large-signal curve from a DC
sweep of rx_sub and rx_amp with the slicer load at every pk code, the vos
step, and the slicer offset from the 20-seed mismatch loop at tt. The curve,
scaled to unit slope at zero, follows the linear path wherever the model
forms a level at the slicer input (a Wiener model), because the amplifier
compresses large swings that its AC run cannot show. It states its jitter: 0.3 ps rms of random
clock jitter and no added deterministic jitter, because ISI, echo and
crosstalk come from the pulses. A threshold error of half a vos step and a
phase error of half a dly step are added. The statistical eye is that of a
lane in a row of 16, at 1e-15. The model sweeps our data's phase against
the far end's over one UI in steps of 1/16 UI, keeps the phase worst for the
smaller eye of the two directions, and trains and runs the lane there
(section 8.2). Its tests are known answers
(``tests/test_model.py``): one cursor with Gaussian noise gives
A − 7.94σ at 1e-15, a two-cursor case by hand, and garbled files that must
fail. Run without noise, jitter or offset on the bits, codes and phase of the
transistor lane, it gives the model's eye height at the slicer input, which
the lane bench compares with the transistor eye as model_error_pct.

The model's assumptions are given in the table below, with the figures of
the sign-off run on a clean clone of commit bdc91ae. Noise is the front
end's own output noise at the trained pk from .noise, referred to the
slicer input. The offset σ is measured at tt and taken at every corner.

.. list-table::
   :header-rows: 1

   * - Assumption
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - Front-end noise at the slicer, rms
     - 4.16 mV
     - 4.18 mV
     - 4.57 mV
     - 3.70 mV
     - .noise of rx_sub and rx_amp
   * - Random clock jitter, rms
     - 0.3 ps
     - 0.3 ps
     - 0.3 ps
     - 0.3 ps
     - stated
   * - Deterministic jitter
     - none added
     - none added
     - none added
     - none added
     - ISI, echo and crosstalk come from the pulses
   * - Slicer offset σ
     - 7.3 mV
     - 7.3 mV
     - 7.3 mV
     - 7.3 mV
     - 20 mismatch seeds at tt
   * - Threshold and phase error
     - half a vos step and half a dly step
     -
     -
     -
     - stated
   * - Lanes, error rate
     - 16 coupled, 1e-15
     -
     -
     -
     - stated

The agreement with the transistors is given below, from the same run. Both
eyes are at the slicer input, on the same bits, codes and phase, the model
without noise, jitter or offset.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Transistor eye height
     - 328 mV
     - 272 mV
     - 390 mV
     - 357 mV
     -
   * - Model eye height
     - 330 mV
     - 286 mV
     - 403 mV
     - 309 mV
     -
   * - model_error_pct
     - 0.6 %
     - 5.1 %
     - 3.4 %
     - 13.5 %
     - 20 %

10. Logic
=========

The logic is SystemVerilog in ``rtl/``, one module a file, clean under
``verilator --lint-only -Wall``. ``link_top`` holds 16 lane controllers and
the shared register decode. Each lane controller turns 16-bit words at
1 GHz (wclk) into tx_d[7:0] on the 2 GHz tclk, collects rx_d[7:0] into
16-bit words in rclk with a write enable, and crosses them to wclk in an
8-deep FIFO with Gray pointers. PRBS7 generator and self-synchronising
checker run on 16-bit words. The word aligner takes 16 of the 32 bits of
the previous and current words at the offset that the marker word showed.

10.1 Logic bench
----------------

The logic bench (bench logic, ``python3 tb/logic_bench.py``) runs cocotb on
Icarus with two lane controllers, ours and the far end's, joined by their
sidebands and by the model's lane view. The model is stepped once a word,
for both tclk cycles of that word. Every case starts at a wclk edge from a
quiet wire, so a case gives the same result alone as in the whole bench.
The cases run in two Icarus processes at once, each with its own build and
folder, and the loop and word-offset cases share the first, because the
case ``word_offsets_all_sixteen`` reads the offsets that they found.

The cases check by count that vos, dly and rep land where the model says,
that two ends started 0, 500 and 5000 words apart never trim on a live
signal, that a non-repeating word pattern arrives as sent at each of the 16
offsets, that a reset of either end in training or in a re-centre restarts
both, and that a clock offset moved by 24 ps in mission mode is re-centred
by the timer and by the command to the model's eye centre with the other
codes kept. Each failure case must end in its code before its step's
time-out: a replica too weak (0x47) or too strong (0x48), two leaders
(0x35 at both ends), two followers (0x55), a far end that fails in its own
trim (0x56 at ours), a dead far end and a dly range that holds no whole eye
(0x62), a re-centre without a far end (0xC2), and our rclk run fast or
stopped in step 2 (0x29 and 0x2A, with the sticky status bit set and then
cleared by a write of 1).

Each peaking decision is judged by the three checks below. The eyes of
neighbouring pk codes differ by about one vos step, so a check that the
kept code equals the model's most frequent choice would pass only with that
code's share of the model's searches. That comparison is printed as a
listed line and does not count as a failure.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Check
     - Passes when
   * - Decision
     - the kept pk follows the sequencer's rule applied to the figures the
       sequencer itself measured, read from its registers at every phase
       change
   * - Measurement
     - no more of the search's eyes lie outside the model's 1 to 99 % range
       of the same scan (same pk, dly and start points, 4000 plays from a
       fixed seed) than the model's own plays of those eyes leave outside
       in 99.9 % of plays; every eye outside its range is named
   * - Outcome
     - the kept code's noise-free worst-case eye lies within one vos step of
       the tallest (for a code judged at the side phases, the sum of the
       eyes at both)

A correct search leaves about 0.3 % of its eyes outside their 1 to 99 %
ranges, because the heights are whole vos steps, and the bench measures
about 600 eyes, so a rule that failed on any one eye would fail about two
checks a run. The measurement check therefore counts them.

The reset test drives the bus controls and the sideband idle after reset
and leaves only data unknown. Icarus counts output bits that are X or Z.
Verilator runs the same test from random initial state (--x-initial
unique, --x-assign unique) at six fixed seeds and counts output bits that
differ between seeds. unknown_outputs is the sum of the two. With the
asynchronous reset on control state, valid bits, pointers, counters and
output registers only, the flow's synthesis of ``lane_ctrl`` holds 454
flops with an asynchronous reset of 1,995 (commit bdc91ae), against 1,581
in a generic Yosys synthesis before the change.

In the sign-off of the CI run on a clean clone of commit bdc91ae the bench
gave 0 failures, 2 listed misses and 0 unknown outputs (0 in Icarus, 0 bits
that differ between Verilator seeds) in 392 checks of 36 cases, in 462 s of
wall time and 510 CPU s. The listed misses are ``eye_growing_with_pk`` far
(pk 14 kept, the model's single-pass search keeps 15 most often and 14 in
31 % of its searches) and ``near_reset_in_phase_scan`` near (pk 7 kept, the
model keeps 6 most often and 7 in 40 %), and both pass their decision,
measurement and outcome checks.

With the echo-sign fault applied to a copy, the bench in the same run gave
126 failures in 220 checks. Our end fails every training in step 4 with
the replica too weak (0x47) or too strong (0x48), and the far end then
fails in step 5 (0x56), so the failures are the mission, word, step,
residual-echo and failure-code checks of every case that trains. The
peaking search is never reached, so the decision and outcome checks do not
see this fault.

10.2 Flow
---------

One lane controller (``lane_ctrl`` and the modules below it) goes through
the kit's stock OpenROAD flow on the ASAP7 platform by ``flow/run_flow.sh``.
Yosys reads the SystemVerilog with read_slang and maps at the slow corner
(CORNER = WC). Placement, the clock tree and routing repair against the
slow and fast corners together (CORNERS = slow fast, the WC and BC NLDM
Liberty), with 20 ps of setup and hold margin, and the script then times
the routed layout at each corner alone, because a two-corner session mixes
the generated latencies. The SDC (``flow/constraint.sdc``) is in ps and fF,
with a derate of 0.95 early and 1.05 late. Its clocks and exceptions are
given in the table below.

.. list-table::
   :header-rows: 1

   * - Clock or path
     - Constraint
   * - wclk, tclk
     - 1000 ps and 500 ps, one source, timed as synchronous
   * - rclk
     - 500 ps, mesochronous to wclk
   * - rclk to wclk FIFO
     - Gray pointers bounded by the destination period to the first
       synchroniser flop, the storage by one read period, hold not timed
   * - sb_in, rst_n
     - bounded by 500 ps to the first synchroniser or reset flop
   * - Register bus and mission words
     - 400 ps of the word period outside the controller
   * - tx_d, rx_d
     - 150 ps of the 500 ps period outside the controller
   * - Codes and sb_out
     - 500 ps, the slice's static decoders settle over a word
   * - FIFO overflow flag
     - one word period to the read side's synchroniser, hold not timed

Synthesis gives ABC the tightest period (ABC_CLOCK_PERIOD_IN_PS = 500),
because ORFS reads the SDC's first ``-period`` as text and finds a
variable there. Only registers that need a start value have an
asynchronous reset: control state, valid bits, pointers, counters and
output registers. ASAP7 has one flop with an asynchronous reset, and its
unused set pin needs a TIEHI cell, so a reset on every register added
1,584 tie cells to the routed controller. The settings below set the run
time and the result.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Setting
     - Value
     - Effect
   * - Asynchronous reset
     - 454 of 1,995 flops
     - 1,581 flops with a reset before in a generic Yosys synthesis, and
       1,584 TIEHI cells in the routed layout of the review's run against
       one now
   * - ABC_CLOCK_PERIOD_IN_PS
     - 500
     - ABC's area script maps the same netlist, byte for byte, with it and
       without it
   * - ADDER_MAP_FILE
     - empty
     - the kit's ripple map left the FIFO's full compare at +2 ps of routed
       setup slack at the slow corner, ABC's mapping +27 ps
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 50 %, 0.65
     - global routing uses 14 % of its capacity, against 11 % at 35 %
   * - Cell padding, global and detailed placement
     - 1 site
     - pin access fell from about 90 s to 15 s in global and in detailed
       routing
   * - PRE_FLOORPLAN_TCL, PRE_GLOBAL_ROUTE_TCL
     - ``flow/repair.tcl``
     - setup repair on the worst 5 % of failing endpoints, 100 passes at
       most, in the floorplan as after the tree and before global routing
   * - SKIP_REPORT_METRICS
     - 1
     - removes about 30 s from each of seven stages, and the cell count
       and area are read from the final database

After global routing the script times the slow corner alone (about 11 s).
Where the worst setup slack there is below −0.2 ns, about six times the
32 ps by which detailed routing moved it in the review's run, the run
prints that figure as ``setup_slack_slow_ns``, labelled as a global-route
estimate, and stops. Any other run is routed and judged on its routed
timing, so a stopped run could not have passed.

The stage times below are from the ORFS logs of two runs of the flow
bench on commit bdc91ae's RTL. The first is ``signoff sim signoff/lane.toml
flow`` on the flow configuration of commit 92e0362 (the same netlist), four
threads, with a second flow run on the other four cores for most of it.
The second is the sign-off of the CI run on a clean clone of commit
bdc91ae, where the flow shared the machine with the lane benches of four
corners. The review's run on commit 52ae6db (four threads, idle machine)
is beside them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Review's run, wall
     - First run, wall
     - CI run, wall
     - CI run, CPU
   * - Synthesis
     - 60 s
     - 53 s
     - 77 s
     - 51 s
   * - Floorplan
     - 61 s
     - 25 s
     - 33 s
     - 25 s
   * - Placement
     - 183 s
     - 76 s
     - 166 s
     - 223 s
   * - Clock tree
     - 78 s
     - 29 s
     - 39 s
     - 40 s
   * - Global routing
     - 172 s
     - 31 s
     - 63 s
     - 87 s
   * - Detailed routing
     - 964 s
     - 562 s
     - 683 s
     - 2,443 s
   * - Fill, finish and report
     - 95 s
     - 44 s
     - 70 s
     - 75 s
   * - Whole run, corner timing included
     - 1,646 s
     - 868 s
     - 1,203 s
     - 2,944 s in the stages

Detailed routing left 2,736, 274, 162, 7 and 0 violations after its
passes in both runs, against 2,435, 201, 114 and 0 in the review's run.
The routed figures are below. The flow's own ``make lvs`` fails as
installed, so no LVS of the controller was run.

.. list-table::
   :header-rows: 1

   * - Figure
     - First run
     - CI run
     - Limit
   * - Standard cells (taps, buffers and tree included)
     - 12,933
     - 12,933
     -
   * - Cell area, die area
     - 1,810 µm², 3,706 µm²
     - 1,810 µm², 3,706 µm²
     -
   * - Setup slack at the slow corner, after global routing
     - −0.012 ns
     - −0.012 ns
     -
   * - Detailed-route violations
     - 0
     - 0
     - 0
   * - Setup slack, slow / fast
     - +0.011 / +0.273 ns
     - +0.011 / +0.273 ns
     - 0
   * - Hold slack, slow / fast
     - +0.049 / +0.020 ns
     - +0.049 / +0.020 ns
     - 0
   * - Wall time
     - 868 s
     - 1,203 s
     -

The two runs gave the same figures. The worst setup path at the slow
corner runs from reg_addr, which arrives 400 ps into the word, through the
write decode to the rep register (+11 ps), ahead of the rclk FIFO's full
compare (+22 ps). The flow work's last run before the peaking re-scans were
merged (failure 5.21), whose branch was not kept, gave 11,148 cells and
+27 ps. The planted SDC in ns (fault ``sdc_in_ns``) stopped after global
routing at −0.917 ns of setup slack at the slow corner in the CI run,
after 442 s, and failed the row flow_setup_slow. The routed controller is
shown below (``make plot-layout``, ``tools/plot_layout.py``, metals and
vias only, from the first run).

.. image:: plots/routed_controller.png
   :width: 60 %

10.3 Bring-up
-------------

The bring-up program (``bringup/``, C++17 built with g++) drives the
register map through one bus interface with two back ends, and takes every
address and field from ``bringup/lane_regs.h``. The model back end is the
model's register view (``fesduplex/regview.py``), a child process that
answers reads, writes, waits in words and a reset, one line each, on its
pipes. The view reads offsets, fields and reset values from the SystemRDL
map and the failure causes and time-out bases from ``rtl/train_seq.sv``.
When start is written it trains the lane with the model's own searches
(toggle_vos, echo_centre_dly, least_echo_rep, eye_centre_dly at pk 8,
tallest_eye_pk and eye_centre_dly again at the kept pk) and writes each code
as its step ends. The length of each step is estimated from its scan
windows, and a step whose estimate exceeds its time-out fails at the limit.
In mission mode with prbs set, the view counts the errors of PRBS7 through
the lane view at the codes in the registers, so a code written over a
trained one moves the count. Its lag is the model's own (the view's latency
plus the echo's largest cursor), not the logic's.

The RTL back end builds ``link_top`` with Verilator twice, ours and the far
end's, with the sidebands crossed and the clock edges of the logic bench. The
far link stands for the far die and its software, and is written by its own
bus calls. The lane between the two is stepped in C++ from tables that
``fesduplex/laneserve.py`` sends on request: the cursor matrix of each end
and code set (pk, dly, rep), the amplifier's curve at each pk and each
lane's slicer offsets. Every lane shares the Parameters and the phase, so one
matrix serves all 16. Noise and the neighbours' bits come from a fixed seed
in the program. Asking the Python lane views for every tclk instead cost
151 CPU s for this back end against 15 s. With noise and neighbours off, the
C++ step gave the same decision as ``LaneView.step`` for all 512,000
decisions of 2,000 random steps, and the bench repeats a check of 300 steps.

The sequence below runs on each back end, on all 16 lanes with ours as the
leader.

.. list-table::
   :header-rows: 1

   * - Step
     - Bus operations
     - Counted as a failure
   * - Reset and set-up
     - reset, scale = 0x44 and ctrl.leader (the far end leader = 0)
     -
   * - Start
     - ctrl.start on every lane, ours then the far end's
     -
   * - Poll
     - status of every lane every 256 words, at most 400 polls
     - a failure code (named by step and cause), or no result
   * - Read-back
     - rep, pk, dly, vos_even, vos_odd and lag
     -
   * - PRBS7
     - far end's prbs, 64 words later ours, errors after 256 words
     - any error
   * - Forced code
     - dly written to its trained code plus one, read after 256 words
     - a value other than the one written

Bad input (an unknown register name or option, a lane out of range) ends
the program with exit code 2 before any back end starts. A back end that
gives no reply within the reply time-out (60 s), a malformed reply or a
refusal ends it with exit code 3. Failure codes are named as in the logic
bench (time-out, range, guard, check).

The bringup bench (``python3 bringup/bench.py``, ``make bringup``) builds the
program and the Verilated model in its folder and runs both back ends on
``synthetic()`` Parameters, which no corner bears on. Its results in
``signoff sim signoff/lane.toml bringup`` are below.

.. list-table::
   :header-rows: 1

   * - Back end
     - Lanes in mission
     - rep
     - pk
     - dly
     - PRBS7 errors
     - CPU time
     - Wall time
   * - model view
     - 16 of 16, 67 polls
     - 31
     - 7
     - 47
     - 0
     - 4.4 s
     - 4.5 s
   * - Verilated logic
     - 16 of 16, 76 to 78 polls
     - 30 to 31
     - 6 to 7
     - 47
     - 0
     - 15.6 s
     - 16.0 s

The build took 75.5 CPU s (50.5 s of wall time on two jobs) and the bench
printed failures = 0. The logic's vos codes lie within one step of the
view's on every lane, because both draw each lane's slicer offsets from the
same seed. The forced dly held on every lane of both back ends.

11. Simulation cost
===================

The lane decks cost 2.62 (ss_hot) to 2.94 (ff_cold) CPU s a simulated bit
in the sign-off of the CI run on a clean clone of commit bdc91ae, where the
four corners ran at once beside the model, logic and flow benches, against
4.8 to 6.9 s in the review's run on commit 52ae6db. The slice has about
2,400 BSIM-CMG instances, of which the delay line adds 508 (256 of them
static decode). Device evaluation takes 87 to 89 % of a deck's time, the
static decode about 13 % of the devices, and the channel about 2 %. At tt
the echo deck took 4,319 time points and 17,327 Newton iterations for
128.5 bits, 33.6 points a bit against the 31 of the 2 ps step limit.

Every bench source but the far end's data is a B source of time, which
sets no breakpoints (failure 4.8, commit ac9c5ee). Runs of the lane bench
at one corner before and after the change gave 4.50 and 3.03 CPU s a bit
at tt and 6.45 and 3.74 s at ss_cold, and moved the tt eye from 328.14 to
326.97 mV and its echo from 13.07 to 13.28 %, within the resolution of
±2 mV and ±0.3 %. A step limit of 3 or 4 ps moved the tt eye by 5.5 to
6.2 mV and was withdrawn (failure 4.9). The plan's 2.5 CPU s a bit is not
met at any corner (row lane_cost_per_bit of ``signoff/pending``).

Each bench's time in that run is given below. The machine has eight cores,
and signoff counts the flow bench as one of them while it runs four
threads.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
     - Notes
   * - lane bench, each corner
     - 796 to 859 s
     - 922 to 1,024 s
     - decks 675 to 761 s for 258 bits, block runs and training 217 to
       286 s
   * - model bench, each corner
     - 283 to 348 s
     - 212 to 287 s
     - tt the longest
   * - rl bench, each corner
     - about 10 s
     - about 10 s
     - ngspice's own elapsed time
   * - logic bench
     - 462 s
     - 510 s
     - two Icarus processes, the builds included
   * - bringup bench
     - about 64 s
     - about 66 s
     - build 47 s, Verilated logic 14 s, model view 2 s
   * - flow bench
     - 1,203 s
     - 2,944 s in the stages
     - started 369 s into the sign-off, when the model benches freed their
       cores
   * - fault sdc_in_ns
     - 442 s
     -
     - stopped after global routing
   * - fault echo_update_sign
     - 104 s
     - 172 s
     - every training fails in step 4
   * - fault replica_true_data
     - 129 to 195 s
     - 215 to 343 s
     - the model bench at four corners
   * - tests (pytest)
     - 50 s
     -
     - 738 tests on eight workers, a few small ngspice decks and one
       Verilator build included

``.ci/run`` on that clone, with an empty HOME, took 2,020 s (33.7 minutes)
and ended SIGNOFF PASS. The tests took 50 s, the specification check
1,520 s and the faults 446 s. A second run on commit 2931a31 gave the same
figures in 1,981 s (tests 51 s, specification 1,462 s, faults 462 s), so
the 30-minute aim is missed by 3 to 4 minutes (row ci_time of
``signoff/pending``). A third run, on commit 1f58645 with the same benches
and figures, took 2,435 s (tests 52 s, specification 1,860 s, faults
519 s), because the machine ran slower that time: the lane decks took 3.19
to 3.47 CPU s a simulated bit and the flow 1,415 s. The last run, on commit
e82de9f, whose only change was to the logic bench's checker, took 2,401 s
(40.0 minutes; tests 59 s, specification 1,812 s, faults 524 s) with the
same figures, at 3.22 to 3.63 CPU s a lane bit, a lane bench's 1,121 s and
a model bench's 501 s at most. The run on commit 9f7d635, whose changes
were to documents, comments and one register description, took 3,021 s
(50.4 minutes; tests 74 s, specification 2,223 s, faults 543 s), the
longest so far, with the same figures in every specification row. The
machine ran slower again: the lane decks took 3.66 to 4.19 CPU s a
simulated bit, a lane bench 1,254 to 1,340 s, a model bench 522 to 616 s,
the logic bench 870 s and the flow 1,661 s, started 644 s in. The model
bench's time-out was then raised from 15 to 20 minutes, so that each
bench's time-out leaves room for a host 1.5 times slower than that run.
The run on commit 59b7188, with that time-out, took 2,608 s (43.5 minutes;
tests 56 s, specification 1,996 s, faults 551 s) and ended SIGNOFF PASS
with the same figures, at 3.10 to 3.59 CPU s a lane bit, a lane bench's
1,140 s, a model bench's 507 s and the flow's 1,526 s at most.
The specification check holds about 8,500 CPU s,
about 1,060 s on eight cores at best, and its longest chain is the flow.
signoff starts the benches in the order of the specification's rows and
counts each as one core, so the flow, whose rows follow the lane, model
and logic rows, started 369 to 434 s in, when a model bench ended, and
ended last after 1,081 to 1,203 s. The faults' time is that of the planted
SDC's flow to global routing (442 s). Three slots more than the cores
started every bench at once but made the check longer (1,608 s, failure
4.10). The model bench repeats the lane bench's block runs at every
corner, about 960 CPU s in all, and the lane decks are over their 2.5 s a
bit, so these are where the time can still come from.

The block decks and the studies run outside CI. Their costs are below, each
on the commit that it names, with the machine as loaded as the note says.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Notes
   * - hybrid deck, tt (3b94baf)
     - 413 s
     - five runs (gain, three edge patterns, PRBS at the trained code),
       467 s as the Python bench before
   * - clock deck, tt (5cfafb4)
     - 1122 s
     - all 128 codes and the settle run, 1065 s as the Python bench
   * - serialiser deck, tt (f261ad9)
     - 567 s
     - 62 words, 703 s as the Python bench, 146 s at 16 words
   * - deserialiser decks, tt (46aa620)
     - 794 s
     - PRBS deck 425 s and trim deck 369 s, 1330 s as the Python bench
   * - amplifier deck, tt (b8e92ab)
     - 41 s
     - every pk code, 29 s as the Python bench
   * - ``make energy-blocks``, tt (5ba63ab)
     - 726 s
     - 128 UI, 4.75 s per simulated bit
   * - ``make wire2``, each corner (7854a2d, four corners at once)
     - 1502 to 2137 s
     - wall time 1066 to 1396 s
   * - ``make crossed``, five corners
     - 8042 s
     - two runs at once, hybrid the longest (about 550 s a corner)
   * - ``make mismatch-timing``
     - 5340 s
     - 193 s a seed for the duty, 61 s for the skew
   * - ``make drift``, tt_lv and tt_hv
     - 386 and 402 s
     - model bench, two workers

12. Sign-off and open items
===========================

The sign-off is ``signoff run signoff/lane.toml``, which CI runs on every
landing, and only a run whose last line is SIGNOFF PASS is signed off. In
the CI run on a clean clone of commit bdc91ae it ended SIGNOFF PASS: the
specification check passed 23 of 23 items, the flow's five rows among
them, and the four planted faults were caught (table below). No row of
``signoff/pending`` names a sign-off item. The last release run
(``--release``, commit b42447c, before the flow came into the sign-off)
ended SIGNOFF FAIL on the five flow rows, which were not run, and no
release run was made since.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row it fails
     - Figure in the CI run
   * - sdc_in_ns
     - flow_setup_slow
     - −0.917 ns, the global-route estimate
   * - echo_update_sign
     - logic_bench
     - 126 failures
   * - replica_true_data
     - stat_eye
     - −733 mV at ss_cold, every corner below 35 mV
   * - driver_segment_resistor
     - return_loss
     - 2.02 dB at ss_hot

The items below are open, each with its key in ``signoff/pending``, which
CI prints after every sign-off run.

- The lane decks cost 2.62 to 2.94 CPU s a simulated bit against the
  plan's 2.5 s (up to 4.19 s on a slower machine), and six CI runs of
  this configuration took 33.0 to 50.4 minutes against the 30-minute aim
  (section 11).
- With every wire load doubled, the lane at ss_hot makes 23 errors in our
  receiver from rx_deser's even retiming, and its residual echo is 22.7 %
  (section 8.5).
- At the crossed corners the amplifier's gain falls to 4.4 dB at xs_hot_klo,
  the replica's rising skew reaches 1.51 ps, the slow pad edge 22.4 ps, and
  the threshold trim turns back at its last code at xs_hot_klo (section
  8.4).
- Over 20 mismatch seeds at tt, ck8's duty error is 7.0 ps and the replica's
  skew 1.79 ps at 3σ, against 2.5 ps and 0.5 ps (section 8.6).
- The far end's eye at ss_hot was 15.7 mV at 0.75 UI in an earlier run and
  is 154 mV at the kept phase of 0.6875 UI, so the far direction's worst
  phase in transistors is not known.
- The delay line spans 119.8 ps at ff_cold against the plan's 2 UI plus the
  corner spread, a change of its upper bits can drop one cks edge, cksb's
  spacing from cks reaches 5.51 ps at one code at ss_hot, and its step is
  measured over all codes at ss_hot and ff_cold only.
- The threshold trim misses ±130 mV at every corner (±78 to ±118 mV at the
  crossed corners).
- With the lane's own loads the serialiser's dout against doutb skew is
  1.11 ps at ss_hot against 1 ps (section 6.1).
- At a 10 mV input the even slicer misses the first 1 after a run of zeros
  at ss_hot, and the deserialiser's margins at the locked corners are not
  recorded.
- The echo is measured over 40 of the 127 positions.
- The logic bench lists two peaking decisions that differ from the model's
  most frequent code (``eye_growing_with_pk`` far and
  ``near_reset_in_phase_scan`` near), and both pass their three checks.
- Return loss misses the 13 dB stretch goal at ss_hot and ss_cold (12.66
  and 12.87 dB).
