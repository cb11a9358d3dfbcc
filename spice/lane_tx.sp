* ============================================================================
* lane_tx.sp  Transmit half of one lane slice
* ============================================================================
* The driver and the replica have their own quiet pins because echo alignment
* runs with the driver on and the replica quiet.

.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0 p90 p180 p270
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 rep0 rep1 rep2 rep3 rep4 rep5
+ quiet rquiet pad rep vdd vss

* ----------------------------------------------------------------------------
* Data path
* ----------------------------------------------------------------------------
Xmux    d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vdd vss            tx_mux84
Xser    q0 q1 q2 q3 p0 p90 p180 p270 dout doutb vdd vss                 tx_ser41
Xdrv    dout seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 quiet pad vdd vss  tx_driver
Xrep    doutb rep0 rep1 rep2 rep3 rep4 rep5 rquiet rep vdd vss          tx_replica

* ----------------------------------------------------------------------------
* Interconnect load
* ----------------------------------------------------------------------------
Cw_q0     q0     vss {0.15f*wire}
Cw_q1     q1     vss {0.15f*wire}
Cw_q2     q2     vss {0.15f*wire}
Cw_q3     q3     vss {0.15f*wire}
Cw_dout   dout   vss {0.15f*wire}
Cw_doutb  doutb  vss {0.15f*wire}
Cw_pad    pad    vss {0.15f*wire}
Cw_rep    rep    vss {0.15f*wire}
.ends lane_tx
