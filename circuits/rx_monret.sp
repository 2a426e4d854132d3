* ---------------------------------------------------------------------------
* rx_monret.sp  monitor decision on both edges of ph0
* ---------------------------------------------------------------------------

.subckt rx_monret mq ph0 m0 m1 vdd vss

* ---------------------------------------------------------------------------
* Capture clocks
* ---------------------------------------------------------------------------
Ni0n        ph0b       ph0        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; light load on ph0
Ni0p        ph0b       ph0        vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; light load on ph0
Ni1n        ph0d       ph0b       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; drives one flop
Ni1p        ph0d       ph0b       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; drives one flop

* ---------------------------------------------------------------------------
* Copy on the rising edge of ph0
* ---------------------------------------------------------------------------
Nr_1        r_s1       mq         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nr_2        r_x        ph0d       r_s1       vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nr_3        r_x        mq         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nr_4        r_y        ph0d       vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nr_5        r_y        r_x        r_s2       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nr_6        r_s2       ph0d       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nr_7        r_qb       r_y        vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nr_8        r_qb       ph0d       r_s3       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nr_9        r_s3       r_y        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nr_10       m0         r_qb       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nr_11       m0         r_qb       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down

* ---------------------------------------------------------------------------
* Copy on the falling edge of ph0
* ---------------------------------------------------------------------------
Nf_1        f_s1       mq         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nf_2        f_x        ph0b       f_s1       vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nf_3        f_x        mq         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nf_4        f_y        ph0b       vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nf_5        f_y        f_x        f_s2       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nf_6        f_s2       ph0b       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nf_7        f_qb       f_y        vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nf_8        f_qb       ph0b       f_s3       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nf_9        f_s3       f_y        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nf_10       m1         f_qb       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nf_11       m1         f_qb       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cmq           mq           vss {cwire}
Cph0          ph0          vss {cwire}
Cm0           m0           vss {cwire}
Cm1           m1           vss {cwire}
Cph0b         ph0b         vss {cwire}
Cph0d         ph0d         vss {cwire}
Cr_x          r_x          vss {cwire}
Cr_y          r_y          vss {cwire}
Cr_qb         r_qb         vss {cwire}
Cr_s1         r_s1         vss {cwire}
Cr_s2         r_s2         vss {cwire}
Cr_s3         r_s3         vss {cwire}
Cf_x          f_x          vss {cwire}
Cf_y          f_y          vss {cwire}
Cf_qb         f_qb         vss {cwire}
Cf_s1         f_s1         vss {cwire}
Cf_s2         f_s2         vss {cwire}
Cf_s3         f_s3         vss {cwire}

.ends rx_monret
