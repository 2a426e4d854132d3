* ---------------------------------------------------------------------------
* mon_slicer.sp  StrongARM with complementary input pairs
* ---------------------------------------------------------------------------

.subckt mon_slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss
+ dvt_m1=0 dvt_m2=0 dvt_m3=0 dvt_m4=0 dvt_m5=0 dvt_m6=0 dvt_m12=0 dvt_m13=0 dvt_m16=0 dvt_m17=0

* ---------------------------------------------------------------------------
* StrongARM core
* ---------------------------------------------------------------------------
Nm0   tail   clk    vss    vss  nmos_lvt  l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07                            ; 10 fins: as wide as the pair, small tail drop
Nm1   xp     inp    tail   vss  nmos_slvt l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07        delvtrand={dvt_m1} ; 10 fins slvt: 11 mV pair sigma
Nm2   xn     inn    tail   vss  nmos_slvt l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07        delvtrand={dvt_m2} ; 10 fins slvt: 11 mV pair sigma
Nm3   on     op     xp     vss  nmos_lvt  l=20n nfin=4  asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07        delvtrand={dvt_m3} ; 4 fins: regenerates, light load on xp
Nm4   op     on     xn     vss  nmos_lvt  l=20n nfin=4  asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07        delvtrand={dvt_m4} ; 4 fins: regenerates, light load on xn
Nm5   on     op     vdd    vdd  pmos_lvt  l=20n nfin=4  asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07        delvtrand={dvt_m5} ; 4 fins: holds the losing output at vdd
Nm6   op     on     vdd    vdd  pmos_lvt  l=20n nfin=4  asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07        delvtrand={dvt_m6} ; 4 fins: holds the losing output at vdd
Nm7   on     clk    vdd    vdd  pmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: precharged well inside 125 ps
Nm8   op     clk    vdd    vdd  pmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: precharged well inside 125 ps
Nm9   xp     clk    vdd    vdd  pmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: precharged well inside 125 ps
Nm10  xn     clk    vdd    vdd  pmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: precharged well inside 125 ps

* ---------------------------------------------------------------------------
* Complementary input pair
* ---------------------------------------------------------------------------
* The p pair charges fp and fn from vss while clk is high, and fp and fn
* discharge xp and xn, so the latch still decides near 0.15 V where the
* n pair carries almost no current.
Nm11  ptail  clkb   vdd    vdd  pmos_lvt  l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07                            ; 10 fins: p pair current at 0.15 V input
Nm12  fp     inn    ptail  vdd  pmos_lvt  l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07        delvtrand={dvt_m12} ; 10 fins: same sigma as the n pair
Nm13  fn     inp    ptail  vdd  pmos_lvt  l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=6.28e-07 pdej=6.28e-07        delvtrand={dvt_m13} ; 10 fins: same sigma as the n pair
Nm14  fp     clkb   vss    vss  nmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: clears fp while clk is low
Nm15  fn     clkb   vss    vss  nmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: clears fn while clk is low
Nm16  xp     fp     vss    vss  nmos_lvt  l=20n nfin=4  asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07        delvtrand={dvt_m16} ; 4 fins: folds the p pair onto xp
Nm17  xn     fn     vss    vss  nmos_lvt  l=20n nfin=4  asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07        delvtrand={dvt_m17} ; 4 fins: folds the p pair onto xn
Nm18  clkb   clk    vss    vss  nmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: local clock inverter
Nm19  clkb   clk    vdd    vdd  pmos_lvt  l=20n nfin=4  asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07                            ; 4 fins: balances the 2-fin pull-down

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------
Nl1   q      on     vdd    vdd  pmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: drives one 4-fin flop input
Nl2   q      qb     vdd    vdd  pmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: drives one 4-fin flop input
Nl3   q      on     sq     vss  nmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: drives one 4-fin flop input
Nl4   sq     qb     vss    vss  nmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: drives one 4-fin flop input
Nl5   qb     op     vdd    vdd  pmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: drives one 4-fin flop input
Nl6   qb     q      vdd    vdd  pmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: drives one 4-fin flop input
Nl7   qb     op     sqb    vss  nmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: drives one 4-fin flop input
Nl8   sqb    q      vss    vss  nmos_lvt  l=20n nfin=2  asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07                            ; 2 fins: drives one 4-fin flop input

* ---------------------------------------------------------------------------
* Offset trim
* ---------------------------------------------------------------------------
* trim6 high puts the switched capacitors on xp and raises the threshold.
* Each capacitor returns through its PMOS switch to its own trim line, so
* the trim lines must be driven from low impedance. The switch gates couple
* the kick of xp and xn into trim6 and trim6b, so the trim6b inverter is
* sized like a line driver; with 1 and 2 fins the decision at 0.15 V
* turned at tt and ff.
Nt1   trim6b trim6  vss    vss  nmos_lvt  l=20n nfin=10 asej=1.190e-14 adej=1.190e-14 psej=6.280e-07 pdej=6.280e-07                            ; 10 fins: holds trim6b against the overlap of 80 switch fins
Nt2   trim6b trim6  vdd    vdd  pmos_lvt  l=20n nfin=20 asej=2.380e-14 adej=2.380e-14 psej=1.168e-06 pdej=1.168e-06                            ; 20 fins: holds trim6b against the overlap of 80 switch fins
Ntp0  tp0    trim6b trim0  vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07                          ; 2 fins: about 4 ps with its capacitor
Ntn0  tn0    trim6  trim0  vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07                          ; 2 fins: about 4 ps with its capacitor
Ntp1  tp1    trim6b trim1  vdd  pmos_lvt  l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07                          ; 3 fins: about 4 ps with its capacitor
Ntn1  tn1    trim6  trim1  vdd  pmos_lvt  l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07                          ; 3 fins: about 4 ps with its capacitor
Ntp2  tp2    trim6b trim2  vdd  pmos_lvt  l=20n nfin=5  asej=5.950e-15 adej=5.950e-15 psej=3.580e-07 pdej=3.580e-07                          ; 5 fins: about 4 ps with its capacitor
Ntn2  tn2    trim6  trim2  vdd  pmos_lvt  l=20n nfin=5  asej=5.950e-15 adej=5.950e-15 psej=3.580e-07 pdej=3.580e-07                          ; 5 fins: about 4 ps with its capacitor
Ntp3  tp3    trim6b trim3  vdd  pmos_lvt  l=20n nfin=10 asej=1.190e-14 adej=1.190e-14 psej=6.280e-07 pdej=6.280e-07                          ; 10 fins: about 4 ps with its capacitor
Ntn3  tn3    trim6  trim3  vdd  pmos_lvt  l=20n nfin=10 asej=1.190e-14 adej=1.190e-14 psej=6.280e-07 pdej=6.280e-07                          ; 10 fins: about 4 ps with its capacitor
Ntp4  tp4    trim6b trim4  vdd  pmos_lvt  l=20n nfin=20 asej=2.380e-14 adej=2.380e-14 psej=1.168e-06 pdej=1.168e-06                          ; 20 fins: about 4 ps with its capacitor
Ntn4  tn4    trim6  trim4  vdd  pmos_lvt  l=20n nfin=20 asej=2.380e-14 adej=2.380e-14 psej=1.168e-06 pdej=1.168e-06                          ; 20 fins: about 4 ps with its capacitor
Ntp5  tp5    trim6b trim5  vdd  pmos_lvt  l=20n nfin=40 asej=4.760e-14 adej=4.760e-14 psej=2.248e-06 pdej=2.248e-06                          ; 40 fins: about 4 ps with its capacitor
Ntn5  tn5    trim6  trim5  vdd  pmos_lvt  l=20n nfin=40 asej=4.760e-14 adej=4.760e-14 psej=2.248e-06 pdej=2.248e-06                          ; 40 fins: about 4 ps with its capacitor

* Binary capacitors, 52 fF in all, so the reach covers the amplifier's idle
* offset against DAC code 64 as well as the slicer's own. The switches scale
* with them, because a switch that cannot charge its capacitor within the
* decision compresses the table and breaks the binary weights.
Ctp0   xp     tp0   {0.825f*cscale}
Ctn0   xn     tn0   {0.825f*cscale}
Ctp1   xp     tp1   {1.65f*cscale}
Ctn1   xn     tn1   {1.65f*cscale}
Ctp2   xp     tp2   {3.3f*cscale}
Ctn2   xn     tn2   {3.3f*cscale}
Ctp3   xp     tp3   {6.6f*cscale}
Ctn3   xn     tn3   {6.6f*cscale}
Ctp4   xp     tp4   {13.2f*cscale}
Ctn4   xn     tn4   {13.2f*cscale}
Ctp5   xp     tp5   {26.4f*cscale}
Ctn5   xn     tn5   {26.4f*cscale}

* bleeders, so every open switch node has a DC path
Rtp0   tp0    vss   {1e9*rscale}
Rtn0   tn0    vss   {1e9*rscale}
Rtp1   tp1    vss   {1e9*rscale}
Rtn1   tn1    vss   {1e9*rscale}
Rtp2   tp2    vss   {1e9*rscale}
Rtn2   tn2    vss   {1e9*rscale}
Rtp3   tp3    vss   {1e9*rscale}
Rtn3   tn3    vss   {1e9*rscale}
Rtp4   tp4    vss   {1e9*rscale}
Rtn4   tn4    vss   {1e9*rscale}
Rtp5   tp5    vss   {1e9*rscale}
Rtn5   tn5    vss   {1e9*rscale}

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_inp     inp     vss {cwire}
Cw_inn     inn     vss {cwire}
Cw_clk     clk     vss {cwire}
Cw_trim0   trim0   vss {cwire}
Cw_trim1   trim1   vss {cwire}
Cw_trim2   trim2   vss {cwire}
Cw_trim3   trim3   vss {cwire}
Cw_trim4   trim4   vss {cwire}
Cw_trim5   trim5   vss {cwire}
Cw_trim6   trim6   vss {cwire}
Cw_q       q       vss {cwire}
Cw_qb      qb      vss {cwire}
Cw_tail    tail    vss {cwire}
Cw_xp      xp      vss {cwire}
Cw_xn      xn      vss {cwire}
Cw_on      on      vss {cwire}
Cw_op      op      vss {cwire}
Cw_sq      sq      vss {cwire}
Cw_sqb     sqb     vss {cwire}
Cw_trim6b  trim6b  vss {cwire}
Cw_tp0     tp0     vss {cwire}
Cw_tp1     tp1     vss {cwire}
Cw_tp2     tp2     vss {cwire}
Cw_tp3     tp3     vss {cwire}
Cw_tp4     tp4     vss {cwire}
Cw_tp5     tp5     vss {cwire}
Cw_tn0     tn0     vss {cwire}
Cw_tn1     tn1     vss {cwire}
Cw_tn2     tn2     vss {cwire}
Cw_tn3     tn3     vss {cwire}
Cw_tn4     tn4     vss {cwire}
Cw_tn5     tn5     vss {cwire}
Cw_ptail   ptail   vss {cwire}
Cw_fp      fp      vss {cwire}
Cw_fn      fn      vss {cwire}
Cw_clkb    clkb    vss {cwire}
.ends
