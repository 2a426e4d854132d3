* ---------------------------------------------------------------------------
* mon_slicer.sp  StrongARM with complementary input pairs
* ---------------------------------------------------------------------------

.subckt mon_slicer inp inn clk q qb vdd vss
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

* Both pairs must integrate before the latch fires, or the n pair alone
* decides at 0.35 V and the latch devices add to the offset. 10 fF on xp and
* xn take the monitor's own offset sigma from 11.8 to 8.7 mV at ff.
Cxp   xp     vss    {10f*cscale}
Cxn   xn     vss    {10f*cscale}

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
* Wire loads
* ---------------------------------------------------------------------------
Cw_inp     inp     vss {cwire}
Cw_inn     inn     vss {cwire}
Cw_clk     clk     vss {cwire}
Cw_q       q       vss {cwire}
Cw_qb      qb      vss {cwire}
Cw_tail    tail    vss {cwire}
Cw_xp      xp      vss {cwire}
Cw_xn      xn      vss {cwire}
Cw_on      on      vss {cwire}
Cw_op      op      vss {cwire}
Cw_sq      sq      vss {cwire}
Cw_sqb     sqb     vss {cwire}
Cw_ptail   ptail   vss {cwire}
Cw_fp      fp      vss {cwire}
Cw_fn      fn      vss {cwire}
Cw_clkb    clkb    vss {cwire}
.ends
