* ---------------------------------------------------------------------------
* mon_phsel.sp  8:1 phase mux of matched tristate inverters
* ---------------------------------------------------------------------------

.subckt mon_phsel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 out vdd vss

* ---------------------------------------------------------------------------
* Select decode
* ---------------------------------------------------------------------------
Ns0n        selb0      sel0       vss        vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; static select
Ns0p        selb0      sel0       vdd        vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; static select
Ns1n        selb1      sel1       vss        vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; static select
Ns1p        selb1      sel1       vdd        vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; static select
Ns2n        selb2      sel2       vss        vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; static select
Ns2p        selb2      sel2       vdd        vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; static select

* ---------------------------------------------------------------------------
* First level, sel0
* ---------------------------------------------------------------------------
Na0_1       a0_u       ph0        vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na0_2       l1_0       sel0       a0_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na0_3       l1_0       selb0      a0_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na0_4       a0_d       ph0        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na1_1       a1_u       ph1        vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na1_2       l1_0       selb0      a1_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na1_3       l1_0       sel0       a1_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na1_4       a1_d       ph1        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na2_1       a2_u       ph2        vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na2_2       l1_1       sel0       a2_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na2_3       l1_1       selb0      a2_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na2_4       a2_d       ph2        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na3_1       a3_u       ph3        vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na3_2       l1_1       selb0      a3_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na3_3       l1_1       sel0       a3_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na3_4       a3_d       ph3        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na4_1       a4_u       ph4        vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na4_2       l1_2       sel0       a4_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na4_3       l1_2       selb0      a4_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na4_4       a4_d       ph4        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na5_1       a5_u       ph5        vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na5_2       l1_2       selb0      a5_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na5_3       l1_2       sel0       a5_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na5_4       a5_d       ph5        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na6_1       a6_u       ph6        vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na6_2       l1_3       sel0       a6_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na6_3       l1_3       selb0      a6_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na6_4       a6_d       ph6        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na7_1       a7_u       ph7        vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na7_2       l1_3       selb0      a7_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Na7_3       l1_3       sel0       a7_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Na7_4       a7_d       ph7        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter

* ---------------------------------------------------------------------------
* Second level, sel1
* ---------------------------------------------------------------------------
Nb0_1       b0_u       l1_0       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nb0_2       l2_0       sel1       b0_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nb0_3       l2_0       selb1      b0_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nb0_4       b0_d       l1_0       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nb1_1       b1_u       l1_1       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nb1_2       l2_0       selb1      b1_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nb1_3       l2_0       sel1       b1_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nb1_4       b1_d       l1_1       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nb2_1       b2_u       l1_2       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nb2_2       l2_1       sel1       b2_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nb2_3       l2_1       selb1      b2_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nb2_4       b2_d       l1_2       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nb3_1       b3_u       l1_3       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nb3_2       l2_1       selb1      b3_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nb3_3       l2_1       sel1       b3_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nb3_4       b3_d       l1_3       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter

* ---------------------------------------------------------------------------
* Third level, sel2
* ---------------------------------------------------------------------------
* The last level pairs each phase with its complement, so the idle input
* switches opposite to the selected one at the same moment on every path.
Nc0_1       c0_u       l2_0       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nc0_2       l3         sel2       c0_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nc0_3       l3         selb2      c0_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nc0_4       c0_d       l2_0       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nc1_1       c1_u       l2_1       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nc1_2       l3         selb2      c1_u       vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins over 2: stacked pull-up of a tristate inverter
Nc1_3       l3         sel2       c1_d       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter
Nc1_4       c1_d       l2_1       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins over 2: stacked pull-down of a tristate inverter

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
Non         out        l3         vss        vss  nmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; drives the monitor deskew input
Nop         out        l3         vdd        vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; drives the monitor deskew input

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cph0          ph0          vss {cwire}
Cph1          ph1          vss {cwire}
Cph2          ph2          vss {cwire}
Cph3          ph3          vss {cwire}
Cph4          ph4          vss {cwire}
Cph5          ph5          vss {cwire}
Cph6          ph6          vss {cwire}
Cph7          ph7          vss {cwire}
Csel0         sel0         vss {cwire}
Csel1         sel1         vss {cwire}
Csel2         sel2         vss {cwire}
Cout          out          vss {cwire}
Cselb0        selb0        vss {cwire}
Cselb1        selb1        vss {cwire}
Cselb2        selb2        vss {cwire}
Ca0_u         a0_u         vss {cwire}
Ca0_d         a0_d         vss {cwire}
Ca1_u         a1_u         vss {cwire}
Ca1_d         a1_d         vss {cwire}
Cl1_0         l1_0         vss {cwire}
Ca2_u         a2_u         vss {cwire}
Ca2_d         a2_d         vss {cwire}
Ca3_u         a3_u         vss {cwire}
Ca3_d         a3_d         vss {cwire}
Cl1_1         l1_1         vss {cwire}
Ca4_u         a4_u         vss {cwire}
Ca4_d         a4_d         vss {cwire}
Ca5_u         a5_u         vss {cwire}
Ca5_d         a5_d         vss {cwire}
Cl1_2         l1_2         vss {cwire}
Ca6_u         a6_u         vss {cwire}
Ca6_d         a6_d         vss {cwire}
Ca7_u         a7_u         vss {cwire}
Ca7_d         a7_d         vss {cwire}
Cl1_3         l1_3         vss {cwire}
Cb0_u         b0_u         vss {cwire}
Cb0_d         b0_d         vss {cwire}
Cb1_u         b1_u         vss {cwire}
Cb1_d         b1_d         vss {cwire}
Cl2_0         l2_0         vss {cwire}
Cb2_u         b2_u         vss {cwire}
Cb2_d         b2_d         vss {cwire}
Cb3_u         b3_u         vss {cwire}
Cb3_d         b3_d         vss {cwire}
Cl2_1         l2_1         vss {cwire}
Cc0_u         c0_u         vss {cwire}
Cc0_d         c0_d         vss {cwire}
Cc1_u         c1_u         vss {cwire}
Cc1_d         c1_d         vss {cwire}
Cl3           l3           vss {cwire}

.ends mon_phsel
