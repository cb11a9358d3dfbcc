* ============================================================================
* rx_sub.sp  Resistive echo summer with matched reference
* ============================================================================

.subckt rx_sub pad rep subp subn vdd vss

* ----------------------------------------------------------------------------
* Summer
* ----------------------------------------------------------------------------
* Pad and replica enter with equal weight. The pull-up lifts the common mode
* to 0.45 V for the amplifier, at a gain of 1/(2 + 1500/1923) = 0.36.
Rpad     pad   subp  {1500*kr}
Rrep     rep   subp  {1500*kr}
Rup_p    subp  vdd   {1923*kr}

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* The same network with the pad at vdd and the replica at vss gives V_M's
* image at subn and the same source resistance, so both follow vdd.
Rhi      vdd   subn  {1500*kr}
Rlo      vss   subn  {1500*kr}
Rup_n    subn  vdd   {1923*kr}

* ----------------------------------------------------------------------------
* Local wire load
* ----------------------------------------------------------------------------
Cw_pad   pad   vss {0.15f*wire}
Cw_rep   rep   vss {0.15f*wire}
Cw_subp  subp  vss {0.15f*wire}
Cw_subn  subn  vss {0.15f*wire}
.ends rx_sub
