* ============================================================================
* lane_rx.sp  Receive half of one lane slice
* ============================================================================

.subckt lane_rx pad rep ckp ckn iref pk0 pk1 pk2 pk3
+ vose0 vose1 vose2 vose3 vose4 vose5 vsigne
+ voso0 voso1 voso2 voso3 voso4 voso5 vsigno
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rclk vdd vss

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
Xsub    pad rep subp subn vdd vss                                       rx_sub
Xamp    subp subn pk0 pk1 pk2 pk3 vbn outp outn vdd vss                 rx_amp
Xbias   iref vbn vdd vss                                                rx_bias

* ----------------------------------------------------------------------------
* Slicers and deserialiser
* ----------------------------------------------------------------------------
Xeven   outp outn cks vose0 vose1 vose2 vose3 vose4 vose5 vsigne de deb vdd vss  rx_slicer
Xodd    outp outn cksb voso0 voso1 voso2 voso3 voso4 voso5 vsigno do dob vdd vss rx_slicer
Xdes    de do cks cksb ck4 ck4b rclk rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 vdd vss rx_deser

* ----------------------------------------------------------------------------
* Receive clocks
* ----------------------------------------------------------------------------
Xfwd    ckp ckn vbn ck8 ck8b vdd vss                                    rx_fwdclk
Xdly    ck8 ck8b dly0 dly1 dly2 dly3 dly4 dly5 dly6 cks cksb vdd vss    rx_clkdly
Xdiv    cks cksb ck4 ck4b rclk ck2b vdd vss                             rx_clkdiv

* ----------------------------------------------------------------------------
* Interconnect load
* ----------------------------------------------------------------------------
Cw_subp   subp   vss {0.15f*wire}
Cw_subn   subn   vss {0.15f*wire}
Cw_outp   outp   vss {0.15f*wire}
Cw_outn   outn   vss {0.15f*wire}
Cw_vbn    vbn    vss {0.15f*wire}
Cw_de     de     vss {0.15f*wire}
Cw_deb    deb    vss {0.15f*wire}
Cw_do     do     vss {0.15f*wire}
Cw_dob    dob    vss {0.15f*wire}
Cw_ck8    ck8    vss {0.15f*wire}
Cw_ck8b   ck8b   vss {0.15f*wire}
Cw_cks    cks    vss {0.15f*wire}
Cw_cksb   cksb   vss {0.15f*wire}
Cw_ck4    ck4    vss {0.15f*wire}
Cw_ck4b   ck4b   vss {0.15f*wire}
Cw_rclk   rclk   vss {0.15f*wire}
Cw_ck2b   ck2b   vss {0.15f*wire}
.ends lane_rx
