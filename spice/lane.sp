* ============================================================================
* lane.sp  One bit of one lane end
* ============================================================================
* Transmit and receive share the pad. Codes come from the register block.

.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0 p90 p180 p270
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 rep0 rep1 rep2 rep3 rep4 rep5 quiet rquiet
+ pad ckp ckn iref pk0 pk1 pk2 pk3
+ vose0 vose1 vose2 vose3 vose4 vose5 vsigne
+ voso0 voso1 voso2 voso3 voso4 voso5 vsigno
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rclk vdd vss

Xtx  d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0 p90 p180 p270
+    seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 rep0 rep1 rep2 rep3 rep4 rep5
+    quiet rquiet pad rep vdd vss lane_tx

Xrx  pad rep ckp ckn iref pk0 pk1 pk2 pk3
+    vose0 vose1 vose2 vose3 vose4 vose5 vsigne
+    voso0 voso1 voso2 voso3 voso4 voso5 vsigno
+    dly0 dly1 dly2 dly3 dly4 dly5 dly6
+    rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rclk vdd vss lane_rx

Cw_ckp    ckp    vss {0.15f*wire}
Cw_ckn    ckn    vss {0.15f*wire}
.ends lane
