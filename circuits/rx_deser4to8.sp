* ---------------------------------------------------------------------------
* rx_deser4to8.sp  two 4-bit words onto the RX word clock
* ---------------------------------------------------------------------------

.subckt rx_deser4to8 w0 w1 w2 w3 ph0 ckw_rx d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* ---------------------------------------------------------------------------
* Capture clocks
* ---------------------------------------------------------------------------
* Each falling edge of ph0 is steered by ckw_rx onto cka or ckb. ckw_rx is
* delayed by two inverters on the cka side so that its edge, 15 to 25 ps
* after ph0 rises, always lands while ph0b is already low.
Ni0n        ph0b       ph0        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; light load on ph0
Ni0p        ph0b       ph0        vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; light load on ph0
Ni1n        ckwb       ckw_rx     vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; light load on ckw_rx
Ni1p        ckwb       ckw_rx     vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; light load on ckw_rx
Ni2n        ckwd       ckwb       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; delay only
Ni2p        ckwd       ckwb       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; delay only
Ngana       cka_n      ph0b       ga_m       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; drives one inverter
Nganb       ga_m       ckwd       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; drives one inverter
Ngapa       cka_n      ph0b       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; drives one inverter
Ngapb       cka_n      ckwd       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; drives one inverter
Ngbna       ckb_n      ph0b       gb_m       vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; drives one inverter
Ngbnb       gb_m       ckwb       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; drives one inverter
Ngbpa       ckb_n      ph0b       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; drives one inverter
Ngbpb       ckb_n      ckwb       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; drives one inverter
Ni3n        cka        cka_n      vss        vss  nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; drives four flops
Ni3p        cka        cka_n      vdd        vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; drives four flops
Ni4n        ckb        ckb_n      vss        vss  nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; drives four flops
Ni4p        ckb        ckb_n      vdd        vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; drives four flops

* ---------------------------------------------------------------------------
* First word on cka
* ---------------------------------------------------------------------------
Na0_1       a0_s1      w0         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Na0_2       a0_x       cka        a0_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Na0_3       a0_x       w0         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Na0_4       a0_y       cka        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Na0_5       a0_y       a0_x       a0_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Na0_6       a0_s2      cka        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Na0_7       a0_qb      a0_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Na0_8       a0_qb      cka        a0_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Na0_9       a0_s3      a0_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Na0_10      d0         a0_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Na0_11      d0         a0_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Na1_1       a1_s1      w1         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Na1_2       a1_x       cka        a1_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Na1_3       a1_x       w1         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Na1_4       a1_y       cka        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Na1_5       a1_y       a1_x       a1_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Na1_6       a1_s2      cka        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Na1_7       a1_qb      a1_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Na1_8       a1_qb      cka        a1_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Na1_9       a1_s3      a1_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Na1_10      d1         a1_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Na1_11      d1         a1_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Na2_1       a2_s1      w2         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Na2_2       a2_x       cka        a2_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Na2_3       a2_x       w2         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Na2_4       a2_y       cka        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Na2_5       a2_y       a2_x       a2_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Na2_6       a2_s2      cka        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Na2_7       a2_qb      a2_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Na2_8       a2_qb      cka        a2_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Na2_9       a2_s3      a2_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Na2_10      d2         a2_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Na2_11      d2         a2_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Na3_1       a3_s1      w3         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Na3_2       a3_x       cka        a3_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Na3_3       a3_x       w3         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Na3_4       a3_y       cka        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Na3_5       a3_y       a3_x       a3_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Na3_6       a3_s2      cka        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Na3_7       a3_qb      a3_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Na3_8       a3_qb      cka        a3_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Na3_9       a3_s3      a3_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Na3_10      d3         a3_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Na3_11      d3         a3_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down

* ---------------------------------------------------------------------------
* Second word on ckb
* ---------------------------------------------------------------------------
Nb0_1       b0_s1      w0         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nb0_2       b0_x       ckb        b0_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nb0_3       b0_x       w0         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nb0_4       b0_y       ckb        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nb0_5       b0_y       b0_x       b0_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nb0_6       b0_s2      ckb        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nb0_7       b0_qb      b0_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nb0_8       b0_qb      ckb        b0_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nb0_9       b0_s3      b0_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nb0_10      d4         b0_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nb0_11      d4         b0_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nb1_1       b1_s1      w1         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nb1_2       b1_x       ckb        b1_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nb1_3       b1_x       w1         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nb1_4       b1_y       ckb        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nb1_5       b1_y       b1_x       b1_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nb1_6       b1_s2      ckb        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nb1_7       b1_qb      b1_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nb1_8       b1_qb      ckb        b1_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nb1_9       b1_s3      b1_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nb1_10      d5         b1_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nb1_11      d5         b1_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nb2_1       b2_s1      w2         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nb2_2       b2_x       ckb        b2_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nb2_3       b2_x       w2         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nb2_4       b2_y       ckb        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nb2_5       b2_y       b2_x       b2_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nb2_6       b2_s2      ckb        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nb2_7       b2_qb      b2_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nb2_8       b2_qb      ckb        b2_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nb2_9       b2_s3      b2_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nb2_10      d6         b2_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nb2_11      d6         b2_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nb3_1       b3_s1      w3         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nb3_2       b3_x       ckb        b3_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nb3_3       b3_x       w3         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nb3_4       b3_y       ckb        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nb3_5       b3_y       b3_x       b3_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nb3_6       b3_s2      ckb        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nb3_7       b3_qb      b3_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nb3_8       b3_qb      ckb        b3_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nb3_9       b3_s3      b3_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nb3_10      d7         b3_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nb3_11      d7         b3_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cw0           w0           vss {cwire}
Cw1           w1           vss {cwire}
Cw2           w2           vss {cwire}
Cw3           w3           vss {cwire}
Cph0          ph0          vss {cwire}
Cckw_rx       ckw_rx       vss {cwire}
Cd0           d0           vss {cwire}
Cd1           d1           vss {cwire}
Cd2           d2           vss {cwire}
Cd3           d3           vss {cwire}
Cd4           d4           vss {cwire}
Cd5           d5           vss {cwire}
Cd6           d6           vss {cwire}
Cd7           d7           vss {cwire}
Cga_m         ga_m         vss {cwire}
Cgb_m         gb_m         vss {cwire}
Cph0b         ph0b         vss {cwire}
Cckwb         ckwb         vss {cwire}
Cckwd         ckwd         vss {cwire}
Ccka_n        cka_n        vss {cwire}
Cckb_n        ckb_n        vss {cwire}
Ccka          cka          vss {cwire}
Cckb          ckb          vss {cwire}
Ca0_x         a0_x         vss {cwire}
Ca0_y         a0_y         vss {cwire}
Ca0_qb        a0_qb        vss {cwire}
Ca0_s1        a0_s1        vss {cwire}
Ca0_s2        a0_s2        vss {cwire}
Ca0_s3        a0_s3        vss {cwire}
Ca1_x         a1_x         vss {cwire}
Ca1_y         a1_y         vss {cwire}
Ca1_qb        a1_qb        vss {cwire}
Ca1_s1        a1_s1        vss {cwire}
Ca1_s2        a1_s2        vss {cwire}
Ca1_s3        a1_s3        vss {cwire}
Ca2_x         a2_x         vss {cwire}
Ca2_y         a2_y         vss {cwire}
Ca2_qb        a2_qb        vss {cwire}
Ca2_s1        a2_s1        vss {cwire}
Ca2_s2        a2_s2        vss {cwire}
Ca2_s3        a2_s3        vss {cwire}
Ca3_x         a3_x         vss {cwire}
Ca3_y         a3_y         vss {cwire}
Ca3_qb        a3_qb        vss {cwire}
Ca3_s1        a3_s1        vss {cwire}
Ca3_s2        a3_s2        vss {cwire}
Ca3_s3        a3_s3        vss {cwire}
Cb0_x         b0_x         vss {cwire}
Cb0_y         b0_y         vss {cwire}
Cb0_qb        b0_qb        vss {cwire}
Cb0_s1        b0_s1        vss {cwire}
Cb0_s2        b0_s2        vss {cwire}
Cb0_s3        b0_s3        vss {cwire}
Cb1_x         b1_x         vss {cwire}
Cb1_y         b1_y         vss {cwire}
Cb1_qb        b1_qb        vss {cwire}
Cb1_s1        b1_s1        vss {cwire}
Cb1_s2        b1_s2        vss {cwire}
Cb1_s3        b1_s3        vss {cwire}
Cb2_x         b2_x         vss {cwire}
Cb2_y         b2_y         vss {cwire}
Cb2_qb        b2_qb        vss {cwire}
Cb2_s1        b2_s1        vss {cwire}
Cb2_s2        b2_s2        vss {cwire}
Cb2_s3        b2_s3        vss {cwire}
Cb3_x         b3_x         vss {cwire}
Cb3_y         b3_y         vss {cwire}
Cb3_qb        b3_qb        vss {cwire}
Cb3_s1        b3_s1        vss {cwire}
Cb3_s2        b3_s2        vss {cwire}
Cb3_s3        b3_s3        vss {cwire}

.ends rx_deser4to8
