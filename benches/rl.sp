rl  Pad return loss of tx_driver, tx_replica and rx_sub
* ============================================================================
* rl.sp  Pad return loss, DC to 8 GHz, default code
* ============================================================================
* The corner header and the cells come from the caller.

* ----------------------------------------------------------------------------
* Supply and codes
* ----------------------------------------------------------------------------
Vdd    vdd  0 {vdd}
Vlo    lo   0 0

* ----------------------------------------------------------------------------
* Two copies, din high and din low
* ----------------------------------------------------------------------------
Xdrv1  vdd vdd vdd vdd vdd vdd vdd vdd vdd lo pad1 vdd 0  tx_driver
Xrep1  lo lo lo lo lo lo vdd lo rep1 vdd 0                tx_replica
Xsub1  pad1 rep1 subp1 subn1 vdd 0                        rx_sub

Xdrv2  lo vdd vdd vdd vdd vdd vdd vdd vdd lo pad2 vdd 0   tx_driver
Xrep2  vdd lo lo lo lo lo vdd lo rep2 vdd 0               tx_replica
Xsub2  pad2 rep2 subp2 subn2 vdd 0                        rx_sub

* receive amplifier as the subtractor's load
Xamp1  subp1 subn1 lo vdd vdd lo vbn outp1 outn1 vdd 0    rx_amp
Xamp2  subp2 subn2 lo vdd vdd lo vbn outp2 outn2 vdd 0    rx_amp
Xbias  iref vbn vdd 0                                     rx_bias
Iref   vdd iref 20u

* ----------------------------------------------------------------------------
* Pad, ESD and the 50 ohm port at V_M
* ----------------------------------------------------------------------------
Cpad1  pad1 padc1 120f
Rpad1  padc1 0    2
Cpad2  pad2 padc2 120f
Rpad2  padc2 0    2

Vs1    src1 0 DC {vdd/2} AC 1
Rs1    src1 pad1 50
Vs2    src2 0 DC {vdd/2} AC 1
Rs2    src2 pad2 50

* gamma = 2 v(pad) - v(src)
Ea1    g1 h1 pad1 0 2
Eb1    h1 0  src1 0 -1
Ea2    g2 h2 pad2 0 2
Eb2    h2 0  src2 0 -1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The measures need the vectors saved, because batch mode does not save them
* for vdb on its own.
.save v(g1) v(g2)

* The operating point comes from a short transient from zero, with Newton,
* gmin and source stepping skipped, because these fail at ss_cold and ngspice's
* own fallback then runs for minutes at 100 ns steps. The step is 10 ps: the
* rebuilt replica's parked branches leave nodes between two off devices, and
* 1 ns steps over 50 ns ran for minutes at tt.
.control
optran 0 0 0 10p 2n 0
.endc
.ac dec 40 10meg 8g
.measure ac gamma1_db max vdb(g1) from=10meg to=8g
.measure ac gamma2_db max vdb(g2) from=10meg to=8g
.measure ac rl_db param='-max(gamma1_db, gamma2_db)'
.end
