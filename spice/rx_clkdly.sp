* ============================================================================
* rx_clkdly.sp  Sampling clock delay, 16 coarse taps by 8 fine steps
* ============================================================================

* ============================================================================
* Signal cells
* ============================================================================

.subckt rx_clkdly_stage a y vdd vss
Np1      m      a      vdd    vdd  pmos_slvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ with Np2, about 12 ps a stage at ss_hot
Nn1      m      a      vss    vss  nmos_slvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ with Np2, about 12 ps a stage at ss_hot
Np2      y      m      vdd    vdd  pmos_slvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ drives the next stage and one mux leg
Nn2      y      m      vss    vss  nmos_slvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives the next stage and one mux leg
Cw_m     m      vss    {0.15f*wire}
.ends rx_clkdly_stage

.subckt rx_clkdly_load a vdd vss
Np       m      a      vdd    vdd  pmos_slvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ same load on t16 as on every other tap
Nn       m      a      vss    vss  nmos_slvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same load on t16 as on every other tap
Cw_m     m      vss    {0.15f*wire}
.ends rx_clkdly_load

* Tristate inverter, driving y while en is high
.subckt rx_clkdly_mux a en enb y vdd vss
Npa      pm     a      vdd    vdd  pmos_slvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ bus swings fully inside half a period at ss_hot
Npe      y      enb    pm     vdd  pmos_slvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n  $ same size as Npa
Nne      y      en     nm     vss  nmos_slvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ same size as Nna
Nna      nm     a      vss    vss  nmos_slvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ bus swings fully inside half a period at ss_hot
Cw_pm    pm     vss    {0.15f*wire}
Cw_nm    nm     vss    {0.15f*wire}
.ends rx_clkdly_mux

* Tristate inverter, driving y while en is high
.subckt rx_clkdly_mix a en enb y vdd vss
Npa      pm     a      vdd    vdd  pmos_slvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ one eighth; the slow edge keeps the steps even
Npe      y      enb    pm     vdd  pmos_slvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same size as Npa
Nne      y      en     nm     vss  nmos_slvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ same size as Nna
Nna      nm     a      vss    vss  nmos_slvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ one eighth; the slow edge keeps the steps even
Cw_pm    pm     vss    {0.15f*wire}
Cw_nm    nm     vss    {0.15f*wire}
.ends rx_clkdly_mix

* Tristate inverter, driving y while en is high
.subckt rx_clkdly_mixw a en enb y vdd vss
Npa      pm     a      vdd    vdd  pmos_slvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ wider last unit evens out the steps
Npe      y      enb    pm     vdd  pmos_slvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ same size as Npa
Nne      y      en     nm     vss  nmos_slvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ same size as Nna
Nna      nm     a      vss    vss  nmos_slvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ wider last unit evens out the steps
Cw_pm    pm     vss    {0.15f*wire}
Cw_nm    nm     vss    {0.15f*wire}
.ends rx_clkdly_mixw

* ============================================================================
* Decode cells
* ============================================================================

.subckt rx_clkdly_inv a y vdd vss
Np       y      a      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code
Nn       y      a      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code
.ends rx_clkdly_inv

.subckt rx_clkdly_drv a y vdd vss
Np       y      a      vdd    vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives the enable gates of both paths
Nn       y      a      vss    vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ drives the enable gates of both paths
.ends rx_clkdly_drv

.subckt rx_clkdly_nand2 a b y vdd vss
Npa      y      a      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npb      y      b      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nna      y      a      s      vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnb      s      b      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Cw_s     s      vss    {0.15f*wire}
.ends rx_clkdly_nand2

.subckt rx_clkdly_nand3 a b c y vdd vss
Npa      y      a      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npb      y      b      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npc      y      c      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nna      y      a      s1     vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnb      s1     b      s2     vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnc      s2     c      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Cw_s1    s1     vss    {0.15f*wire}
Cw_s2    s2     vss    {0.15f*wire}
.ends rx_clkdly_nand3

.subckt rx_clkdly_nor2 a b y vdd vss
Npa      s      a      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npb      y      b      s      vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nna      y      a      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnb      y      b      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Cw_s     s      vss    {0.15f*wire}
.ends rx_clkdly_nor2

.subckt rx_clkdly_nor3 a b c y vdd vss
Npa      s1     a      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npb      s2     b      s1     vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npc      y      c      s2     vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nna      y      a      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnb      y      b      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnc      y      c      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Cw_s1    s1     vss    {0.15f*wire}
Cw_s2    s2     vss    {0.15f*wire}
.ends rx_clkdly_nor3

* y = not (a and b or c)
.subckt rx_clkdly_aoi21 a b c y vdd vss
Npa      s      a      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npb      s      b      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npc      y      c      s      vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nna      y      a      t      vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnb      t      b      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnc      y      c      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Cw_s     s      vss    {0.15f*wire}
Cw_t     t      vss    {0.15f*wire}
.ends rx_clkdly_aoi21

* y = not ((a or b) and c)
.subckt rx_clkdly_oai21 a b c y vdd vss
Npa      s      a      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npb      y      b      s      vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npc      y      c      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nna      t      a      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnb      t      b      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnc      y      c      t      vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Cw_s     s      vss    {0.15f*wire}
Cw_t     t      vss    {0.15f*wire}
.ends rx_clkdly_oai21

* y = not (a and b or c and d)
.subckt rx_clkdly_aoi22 a b c d y vdd vss
Npa      s      a      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npb      s      b      vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npc      y      c      s      vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Npd      y      d      s      vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nna      y      a      t      vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnb      t      b      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnc      y      c      u      vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Nnd      u      d      vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ static code, least size
Cw_s     s      vss    {0.15f*wire}
Cw_t     t      vss    {0.15f*wire}
Cw_u     u      vss    {0.15f*wire}
.ends rx_clkdly_aoi22

* Static codes only, so transmission gates may pass t or tb
.subckt rx_clkdly_xor t tb c cb x xb vdd vss
Nn1      x      cb     t      vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ passes to the enable gates of both paths
Np1      x      c      t      vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ passes to the enable gates of both paths
Nn2      x      c      tb     vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ passes to the enable gates of both paths
Np2      x      cb     tb     vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ passes to the enable gates of both paths
Nn3      xb     cb     tb     vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ passes to the enable gates of both paths
Np3      xb     c      tb     vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ passes to the enable gates of both paths
Nn4      xb     c      t      vss  nmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ passes to the enable gates of both paths
Np4      xb     cb     t      vdd  pmos_lvt  l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ passes to the enable gates of both paths
.ends rx_clkdly_xor

* ============================================================================
* One delay path
* ============================================================================
* Taps t0 to t16 follow one another by one stage. The even bus carries tap
* 2e and the odd bus tap 2o+1, and eight interpolator units split between
* them. A coarse step moves only the bus whose weight is zero, so no code
* change jumps the delay and every step is an eighth of the same stage.
* The decode is static, and a change of the coarse code races in it and can
* drop the live bus for one edge, so a cks edge may be lost while dly moves.

.subckt rx_clkdly_path in
+ se0 se1 se2 se3 se4 se5 se6 se7 se8
+ seb0 seb1 seb2 seb3 seb4 seb5 seb6 seb7 seb8
+ so0 so1 so2 so3 so4 so5 so6 so7
+ sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
+ x1 x2 x3 x4 x5 x6 x7 x8
+ xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8
+ pre vdd vss

* tap chain
Xst0     in     t0     vdd    vss  rx_clkdly_stage
Xst1     t0     t1     vdd    vss  rx_clkdly_stage
Xst2     t1     t2     vdd    vss  rx_clkdly_stage
Xst3     t2     t3     vdd    vss  rx_clkdly_stage
Xst4     t3     t4     vdd    vss  rx_clkdly_stage
Xst5     t4     t5     vdd    vss  rx_clkdly_stage
Xst6     t5     t6     vdd    vss  rx_clkdly_stage
Xst7     t6     t7     vdd    vss  rx_clkdly_stage
Xst8     t7     t8     vdd    vss  rx_clkdly_stage
Xst9     t8     t9     vdd    vss  rx_clkdly_stage
Xst10    t9     t10    vdd    vss  rx_clkdly_stage
Xst11    t10    t11    vdd    vss  rx_clkdly_stage
Xst12    t11    t12    vdd    vss  rx_clkdly_stage
Xst13    t12    t13    vdd    vss  rx_clkdly_stage
Xst14    t13    t14    vdd    vss  rx_clkdly_stage
Xst15    t14    t15    vdd    vss  rx_clkdly_stage
Xst16    t15    t16    vdd    vss  rx_clkdly_stage
Xend     t16    vdd    vss    rx_clkdly_load

* even bus
Xme0     t0     se0    seb0   be     vdd    vss  rx_clkdly_mux
Xme1     t2     se1    seb1   be     vdd    vss  rx_clkdly_mux
Xme2     t4     se2    seb2   be     vdd    vss  rx_clkdly_mux
Xme3     t6     se3    seb3   be     vdd    vss  rx_clkdly_mux
Xme4     t8     se4    seb4   be     vdd    vss  rx_clkdly_mux
Xme5     t10    se5    seb5   be     vdd    vss  rx_clkdly_mux
Xme6     t12    se6    seb6   be     vdd    vss  rx_clkdly_mux
Xme7     t14    se7    seb7   be     vdd    vss  rx_clkdly_mux
Xme8     t16    se8    seb8   be     vdd    vss  rx_clkdly_mux

* odd bus, with an idle leg so both buses carry nine
Xmo0     t1     so0    sob0   bo     vdd    vss  rx_clkdly_mux
Xmo1     t3     so1    sob1   bo     vdd    vss  rx_clkdly_mux
Xmo2     t5     so2    sob2   bo     vdd    vss  rx_clkdly_mux
Xmo3     t7     so3    sob3   bo     vdd    vss  rx_clkdly_mux
Xmo4     t9     so4    sob4   bo     vdd    vss  rx_clkdly_mux
Xmo5     t11    so5    sob5   bo     vdd    vss  rx_clkdly_mux
Xmo6     t13    so6    sob6   bo     vdd    vss  rx_clkdly_mux
Xmo7     t15    so7    sob7   bo     vdd    vss  rx_clkdly_mux
Xmo8     vss    vss    vdd    bo     vdd    vss  rx_clkdly_mux

* interpolator, unit k on the odd bus while xk is high
Xio1     bo     x1     xb1    mix    vdd    vss  rx_clkdly_mix
Xie1     be     xb1    x1     mix    vdd    vss  rx_clkdly_mix
Xio2     bo     x2     xb2    mix    vdd    vss  rx_clkdly_mix
Xie2     be     xb2    x2     mix    vdd    vss  rx_clkdly_mix
Xio3     bo     x3     xb3    mix    vdd    vss  rx_clkdly_mix
Xie3     be     xb3    x3     mix    vdd    vss  rx_clkdly_mix
Xio4     bo     x4     xb4    mix    vdd    vss  rx_clkdly_mix
Xie4     be     xb4    x4     mix    vdd    vss  rx_clkdly_mix
Xio5     bo     x5     xb5    mix    vdd    vss  rx_clkdly_mix
Xie5     be     xb5    x5     mix    vdd    vss  rx_clkdly_mix
Xio6     bo     x6     xb6    mix    vdd    vss  rx_clkdly_mix
Xie6     be     xb6    x6     mix    vdd    vss  rx_clkdly_mix
Xio7     bo     x7     xb7    mix    vdd    vss  rx_clkdly_mix
Xie7     be     xb7    x7     mix    vdd    vss  rx_clkdly_mix
Xio8     bo     x8     xb8    mix    vdd    vss  rx_clkdly_mixw
Xie8     be     xb8    x8     mix    vdd    vss  rx_clkdly_mixw

* pre-driver
Npp      pre    mix    vdd    vdd  pmos_slvt l=21n nfin=5 asej=4.455e-15 adej=4.455e-15 psej=201n pdej=201n  $ strong pull-up trims the cks duty
Npn      pre    mix    vss    vss  nmos_slvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n  $ strong pull-up trims the cks duty

* wire load
Cw_in    in     vss    {0.15f*wire}
Cw_be    be     vss    {0.15f*wire}
Cw_bo    bo     vss    {0.15f*wire}
Cw_mix   mix    vss    {0.15f*wire}
Cw_pre   pre    vss    {0.15f*wire}
Cw_t0    t0     vss    {0.15f*wire}
Cw_t1    t1     vss    {0.15f*wire}
Cw_t2    t2     vss    {0.15f*wire}
Cw_t3    t3     vss    {0.15f*wire}
Cw_t4    t4     vss    {0.15f*wire}
Cw_t5    t5     vss    {0.15f*wire}
Cw_t6    t6     vss    {0.15f*wire}
Cw_t7    t7     vss    {0.15f*wire}
Cw_t8    t8     vss    {0.15f*wire}
Cw_t9    t9     vss    {0.15f*wire}
Cw_t10   t10    vss    {0.15f*wire}
Cw_t11   t11    vss    {0.15f*wire}
Cw_t12   t12    vss    {0.15f*wire}
Cw_t13   t13    vss    {0.15f*wire}
Cw_t14   t14    vss    {0.15f*wire}
Cw_t15   t15    vss    {0.15f*wire}
Cw_t16   t16    vss    {0.15f*wire}
.ends rx_clkdly_path

* ============================================================================
* Block
* ============================================================================

.subckt rx_clkdly ck8 ck8b dly0 dly1 dly2 dly3 dly4 dly5 dly6 cks cksb vdd vss

* code complements
Xc0      dly0   dlb0   vdd    vss  rx_clkdly_inv
Xc1      dly1   dlb1   vdd    vss  rx_clkdly_inv
Xc2      dly2   dlb2   vdd    vss  rx_clkdly_inv
Xc3      dly3   dlb3   vdd    vss  rx_clkdly_inv
Xc4      dly4   dlb4   vdd    vss  rx_clkdly_inv
Xc5      dly5   dlb5   vdd    vss  rx_clkdly_inv
Xc6      dly6   dlb6   vdd    vss  rx_clkdly_inv

* odd bus select, tap 2o+1 with o from dly4 to dly6
Xso0     dlb4   dlb5   dlb6   sob0   vdd    vss  rx_clkdly_nand3
Xso1     dly4   dlb5   dlb6   sob1   vdd    vss  rx_clkdly_nand3
Xso2     dlb4   dly5   dlb6   sob2   vdd    vss  rx_clkdly_nand3
Xso3     dly4   dly5   dlb6   sob3   vdd    vss  rx_clkdly_nand3
Xso4     dlb4   dlb5   dly6   sob4   vdd    vss  rx_clkdly_nand3
Xso5     dly4   dlb5   dly6   sob5   vdd    vss  rx_clkdly_nand3
Xso6     dlb4   dly5   dly6   sob6   vdd    vss  rx_clkdly_nand3
Xso7     dly4   dly5   dly6   sob7   vdd    vss  rx_clkdly_nand3
Xsoi0    sob0   so0    vdd    vss  rx_clkdly_drv
Xsoi1    sob1   so1    vdd    vss  rx_clkdly_drv
Xsoi2    sob2   so2    vdd    vss  rx_clkdly_drv
Xsoi3    sob3   so3    vdd    vss  rx_clkdly_drv
Xsoi4    sob4   so4    vdd    vss  rx_clkdly_drv
Xsoi5    sob5   so5    vdd    vss  rx_clkdly_drv
Xsoi6    sob6   so6    vdd    vss  rx_clkdly_drv
Xsoi7    sob7   so7    vdd    vss  rx_clkdly_drv

* even bus select, tap 2e with e = o + dly3
Xse0     dlb3   so0    seb0   vdd    vss  rx_clkdly_nand2
Xse1     dlb3   so1    dly3   so0    seb1   vdd    vss  rx_clkdly_aoi22
Xse2     dlb3   so2    dly3   so1    seb2   vdd    vss  rx_clkdly_aoi22
Xse3     dlb3   so3    dly3   so2    seb3   vdd    vss  rx_clkdly_aoi22
Xse4     dlb3   so4    dly3   so3    seb4   vdd    vss  rx_clkdly_aoi22
Xse5     dlb3   so5    dly3   so4    seb5   vdd    vss  rx_clkdly_aoi22
Xse6     dlb3   so6    dly3   so5    seb6   vdd    vss  rx_clkdly_aoi22
Xse7     dlb3   so7    dly3   so6    seb7   vdd    vss  rx_clkdly_aoi22
Xse8     dly3   so7    seb8   vdd    vss  rx_clkdly_nand2
Xsei0    seb0   se0    vdd    vss  rx_clkdly_drv
Xsei1    seb1   se1    vdd    vss  rx_clkdly_drv
Xsei2    seb2   se2    vdd    vss  rx_clkdly_drv
Xsei3    seb3   se3    vdd    vss  rx_clkdly_drv
Xsei4    seb4   se4    vdd    vss  rx_clkdly_drv
Xsei5    seb5   se5    vdd    vss  rx_clkdly_drv
Xsei6    seb6   se6    vdd    vss  rx_clkdly_drv
Xsei7    seb7   se7    vdd    vss  rx_clkdly_drv
Xsei8    seb8   se8    vdd    vss  rx_clkdly_drv

* fine thermometer, tk high while dly0 to dly2 reach k
Xth1     dly0   dly1   dly2   tb1    vdd    vss  rx_clkdly_nor3
Xth2     dly1   dly2   tb2    vdd    vss  rx_clkdly_nor2
Xth3     dly0   dly1   dly2   tb3    vdd    vss  rx_clkdly_aoi21
Xth5     dly0   dly1   dly2   tb5    vdd    vss  rx_clkdly_oai21
Xth6     dly1   dly2   tb6    vdd    vss  rx_clkdly_nand2
Xth7     dly0   dly1   dly2   tb7    vdd    vss  rx_clkdly_nand3
Xthi1    tb1    th1    vdd    vss  rx_clkdly_inv
Xthi2    tb2    th2    vdd    vss  rx_clkdly_inv
Xthi3    tb3    th3    vdd    vss  rx_clkdly_inv
Xthi5    tb5    th5    vdd    vss  rx_clkdly_inv
Xthi6    tb6    th6    vdd    vss  rx_clkdly_inv
Xthi7    tb7    th7    vdd    vss  rx_clkdly_inv

* odd weight, the thermometer on even coarse codes and its complement on odd ones
Xw1      th1    tb1    dly3   dlb3   x1     xb1    vdd    vss  rx_clkdly_xor
Xw2      th2    tb2    dly3   dlb3   x2     xb2    vdd    vss  rx_clkdly_xor
Xw3      th3    tb3    dly3   dlb3   x3     xb3    vdd    vss  rx_clkdly_xor
Xw4      dly2   dlb2   dly3   dlb3   x4     xb4    vdd    vss  rx_clkdly_xor
Xw5      th5    tb5    dly3   dlb3   x5     xb5    vdd    vss  rx_clkdly_xor
Xw6      th6    tb6    dly3   dlb3   x6     xb6    vdd    vss  rx_clkdly_xor
Xw7      th7    tb7    dly3   dlb3   x7     xb7    vdd    vss  rx_clkdly_xor

* matched paths, with unit 8 on the odd bus exactly on odd coarse codes
Xpath    ck8
+        se0 se1 se2 se3 se4 se5 se6 se7 se8
+        seb0 seb1 seb2 seb3 seb4 seb5 seb6 seb7 seb8
+        so0 so1 so2 so3 so4 so5 so6 so7
+        sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
+        x1 x2 x3 x4 x5 x6 x7 dly3
+        xb1 xb2 xb3 xb4 xb5 xb6 xb7 dlb3
+        pre    vdd    vss  rx_clkdly_path
Xpathb   ck8b
+        se0 se1 se2 se3 se4 se5 se6 se7 se8
+        seb0 seb1 seb2 seb3 seb4 seb5 seb6 seb7 seb8
+        so0 so1 so2 so3 so4 so5 so6 so7
+        sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
+        x1 x2 x3 x4 x5 x6 x7 dly3
+        xb1 xb2 xb3 xb4 xb5 xb6 xb7 dlb3
+        preb   vdd    vss  rx_clkdly_path

* cross-coupled keeper
Nkp      preb   pre    vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak, holds pre and preb complementary
Nkn      preb   pre    vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak, holds pre and preb complementary
Nkpb     pre    preb   vdd    vdd  pmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak, holds pre and preb complementary
Nknb     pre    preb   vss    vss  nmos_lvt  l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n  $ weak, holds pre and preb complementary

* clock drivers
Nop      cks    pre    vdd    vdd  pmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ 12 fF slicer, deserialiser and divider load
Non      cks    pre    vss    vss  nmos_lvt  l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ 12 fF slicer, deserialiser and divider load
Nopb     cksb   preb   vdd    vdd  pmos_lvt  l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n  $ 12 fF slicer, deserialiser and divider load
Nonb     cksb   preb   vss    vss  nmos_lvt  l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n  $ 12 fF slicer, deserialiser and divider load

* wire load
Cw_ck8   ck8    vss    {0.15f*wire}
Cw_ck8b  ck8b   vss    {0.15f*wire}
Cw_dly0  dly0   vss    {0.15f*wire}
Cw_dly1  dly1   vss    {0.15f*wire}
Cw_dly2  dly2   vss    {0.15f*wire}
Cw_dly3  dly3   vss    {0.15f*wire}
Cw_dly4  dly4   vss    {0.15f*wire}
Cw_dly5  dly5   vss    {0.15f*wire}
Cw_dly6  dly6   vss    {0.15f*wire}
Cw_dlb0  dlb0   vss    {0.15f*wire}
Cw_dlb1  dlb1   vss    {0.15f*wire}
Cw_dlb2  dlb2   vss    {0.15f*wire}
Cw_dlb3  dlb3   vss    {0.15f*wire}
Cw_dlb4  dlb4   vss    {0.15f*wire}
Cw_dlb5  dlb5   vss    {0.15f*wire}
Cw_dlb6  dlb6   vss    {0.15f*wire}
Cw_so0   so0    vss    {0.15f*wire}
Cw_so1   so1    vss    {0.15f*wire}
Cw_so2   so2    vss    {0.15f*wire}
Cw_so3   so3    vss    {0.15f*wire}
Cw_so4   so4    vss    {0.15f*wire}
Cw_so5   so5    vss    {0.15f*wire}
Cw_so6   so6    vss    {0.15f*wire}
Cw_so7   so7    vss    {0.15f*wire}
Cw_sob0  sob0   vss    {0.15f*wire}
Cw_sob1  sob1   vss    {0.15f*wire}
Cw_sob2  sob2   vss    {0.15f*wire}
Cw_sob3  sob3   vss    {0.15f*wire}
Cw_sob4  sob4   vss    {0.15f*wire}
Cw_sob5  sob5   vss    {0.15f*wire}
Cw_sob6  sob6   vss    {0.15f*wire}
Cw_sob7  sob7   vss    {0.15f*wire}
Cw_se0   se0    vss    {0.15f*wire}
Cw_se1   se1    vss    {0.15f*wire}
Cw_se2   se2    vss    {0.15f*wire}
Cw_se3   se3    vss    {0.15f*wire}
Cw_se4   se4    vss    {0.15f*wire}
Cw_se5   se5    vss    {0.15f*wire}
Cw_se6   se6    vss    {0.15f*wire}
Cw_se7   se7    vss    {0.15f*wire}
Cw_se8   se8    vss    {0.15f*wire}
Cw_seb0  seb0   vss    {0.15f*wire}
Cw_seb1  seb1   vss    {0.15f*wire}
Cw_seb2  seb2   vss    {0.15f*wire}
Cw_seb3  seb3   vss    {0.15f*wire}
Cw_seb4  seb4   vss    {0.15f*wire}
Cw_seb5  seb5   vss    {0.15f*wire}
Cw_seb6  seb6   vss    {0.15f*wire}
Cw_seb7  seb7   vss    {0.15f*wire}
Cw_seb8  seb8   vss    {0.15f*wire}
Cw_tb1   tb1    vss    {0.15f*wire}
Cw_tb2   tb2    vss    {0.15f*wire}
Cw_tb3   tb3    vss    {0.15f*wire}
Cw_tb5   tb5    vss    {0.15f*wire}
Cw_tb6   tb6    vss    {0.15f*wire}
Cw_tb7   tb7    vss    {0.15f*wire}
Cw_th1   th1    vss    {0.15f*wire}
Cw_th2   th2    vss    {0.15f*wire}
Cw_th3   th3    vss    {0.15f*wire}
Cw_th5   th5    vss    {0.15f*wire}
Cw_th6   th6    vss    {0.15f*wire}
Cw_th7   th7    vss    {0.15f*wire}
Cw_x1    x1     vss    {0.15f*wire}
Cw_x2    x2     vss    {0.15f*wire}
Cw_x3    x3     vss    {0.15f*wire}
Cw_x4    x4     vss    {0.15f*wire}
Cw_x5    x5     vss    {0.15f*wire}
Cw_x6    x6     vss    {0.15f*wire}
Cw_x7    x7     vss    {0.15f*wire}
Cw_xb1   xb1    vss    {0.15f*wire}
Cw_xb2   xb2    vss    {0.15f*wire}
Cw_xb3   xb3    vss    {0.15f*wire}
Cw_xb4   xb4    vss    {0.15f*wire}
Cw_xb5   xb5    vss    {0.15f*wire}
Cw_xb6   xb6    vss    {0.15f*wire}
Cw_xb7   xb7    vss    {0.15f*wire}
Cw_pre   pre    vss    {0.15f*wire}
Cw_preb  preb   vss    {0.15f*wire}
Cw_cks   cks    vss    {0.15f*wire}
Cw_cksb  cksb   vss    {0.15f*wire}
.ends rx_clkdly
