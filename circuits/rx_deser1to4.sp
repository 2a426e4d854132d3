* ---------------------------------------------------------------------------
* rx_deser1to4.sp  slicer outputs retimed onto deskewed dk2
* ---------------------------------------------------------------------------

.subckt rx_deser1to4 q0 q1 q2 q3 dk0 dk1 dk2 dk3 w0 w1 w2 w3 vdd vss

* ---------------------------------------------------------------------------
* Phase buffers
* ---------------------------------------------------------------------------
* Every phase sees one identical inverter, so the four deskew lines stay
* equally loaded. The dk1 copy is a dummy.
Nb0n        dkb0       dk0        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; equal load on every deskewed phase
Nb0p        dkb0       dk0        vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; equal load on every deskewed phase
Nb1n        dkb1       dk1        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; equal load on every deskewed phase
Nb1p        dkb1       dk1        vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; equal load on every deskewed phase
Nb2n        dkb2       dk2        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; equal load on every deskewed phase
Nb2p        dkb2       dk2        vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; equal load on every deskewed phase
Nb3n        dkb3       dk3        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; equal load on every deskewed phase
Nb3p        dkb3       dk3        vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; equal load on every deskewed phase
Nc0n        ck0        dkb0       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; drives one or two flops
Nc0p        ck0        dkb0       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; drives one or two flops
Nc2n        ck2        dkb2       vss        vss  nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; drives four flops
Nc2p        ck2        dkb2       vdd        vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; drives four flops
Nc3n        ck3        dkb3       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; drives one or two flops
Nc3p        ck3        dkb3       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; drives one or two flops

* ---------------------------------------------------------------------------
* Early capture of slices 0 to 2
* ---------------------------------------------------------------------------
* q0 on dk3
Ne0_1       e0_s1      q0         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Ne0_2       e0_x       ck3        e0_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Ne0_3       e0_x       q0         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Ne0_4       e0_y       ck3        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Ne0_5       e0_y       e0_x       e0_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Ne0_6       e0_s2      ck3        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Ne0_7       e0_qb      e0_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Ne0_8       e0_qb      ck3        e0_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Ne0_9       e0_s3      e0_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Ne0_10      early0     e0_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Ne0_11      early0     e0_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
* q1 on dk3
Ne1_1       e1_s1      q1         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Ne1_2       e1_x       ck3        e1_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Ne1_3       e1_x       q1         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Ne1_4       e1_y       ck3        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Ne1_5       e1_y       e1_x       e1_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Ne1_6       e1_s2      ck3        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Ne1_7       e1_qb      e1_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Ne1_8       e1_qb      ck3        e1_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Ne1_9       e1_s3      e1_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Ne1_10      early1     e1_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Ne1_11      early1     e1_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
* q2 on dk0
Ne2_1       e2_s1      q2         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Ne2_2       e2_x       ck0        e2_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Ne2_3       e2_x       q2         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Ne2_4       e2_y       ck0        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Ne2_5       e2_y       e2_x       e2_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Ne2_6       e2_s2      ck0        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Ne2_7       e2_qb      e2_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Ne2_8       e2_qb      ck0        e2_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Ne2_9       e2_s3      e2_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Ne2_10      early2     e2_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Ne2_11      early2     e2_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down

* ---------------------------------------------------------------------------
* Word register on dk2
* ---------------------------------------------------------------------------
Nw0_1       w0_s1      early0     vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nw0_2       w0_x       ck2        w0_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nw0_3       w0_x       early0     vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nw0_4       w0_y       ck2        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nw0_5       w0_y       w0_x       w0_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nw0_6       w0_s2      ck2        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nw0_7       w0_qb      w0_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nw0_8       w0_qb      ck2        w0_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nw0_9       w0_s3      w0_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nw0_10      w0_d1      w0_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nw0_11      w0_d1      w0_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nw0_12      w0_d2      w0_d1      vss        vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: delay stage
Nw0_13      w0_d2      w0_d1      vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: delay stage
Nw0_14      w0         w0_d2      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: drives two flops and wire
Nw0_15      w0         w0_d2      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nw1_1       w1_s1      early1     vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nw1_2       w1_x       ck2        w1_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nw1_3       w1_x       early1     vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nw1_4       w1_y       ck2        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nw1_5       w1_y       w1_x       w1_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nw1_6       w1_s2      ck2        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nw1_7       w1_qb      w1_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nw1_8       w1_qb      ck2        w1_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nw1_9       w1_s3      w1_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nw1_10      w1_d1      w1_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nw1_11      w1_d1      w1_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nw1_12      w1_d2      w1_d1      vss        vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: delay stage
Nw1_13      w1_d2      w1_d1      vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: delay stage
Nw1_14      w1         w1_d2      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: drives two flops and wire
Nw1_15      w1         w1_d2      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nw2_1       w2_s1      early2     vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nw2_2       w2_x       ck2        w2_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nw2_3       w2_x       early2     vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nw2_4       w2_y       ck2        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nw2_5       w2_y       w2_x       w2_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nw2_6       w2_s2      ck2        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nw2_7       w2_qb      w2_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nw2_8       w2_qb      ck2        w2_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nw2_9       w2_s3      w2_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nw2_10      w2_d1      w2_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nw2_11      w2_d1      w2_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nw2_12      w2_d2      w2_d1      vss        vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: delay stage
Nw2_13      w2_d2      w2_d1      vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: delay stage
Nw2_14      w2         w2_d2      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: drives two flops and wire
Nw2_15      w2         w2_d2      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nw3_1       w3_s1      q3         vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: series pull-up matches the 2-fin pull-down
Nw3_2       w3_x       ck2        w3_s1      vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: as above
Nw3_3       w3_x       q3         vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: input stage pull-down
Nw3_4       w3_y       ck2        vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge within half a period
Nw3_5       w3_y       w3_x       w3_s2      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nw3_6       w3_s2      ck2        vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate stack
Nw3_7       w3_qb      w3_y       vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: output stage pull-up
Nw3_8       w3_qb      ck2        w3_s3      vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nw3_9       w3_s3      w3_y       vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output stage stack
Nw3_10      w3_d1      w3_qb      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static output
Nw3_11      w3_d1      w3_qb      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down
Nw3_12      w3_d2      w3_d1      vss        vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: delay stage
Nw3_13      w3_d2      w3_d1      vdd        vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: delay stage
Nw3_14      w3         w3_d2      vss        vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: drives two flops and wire
Nw3_15      w3         w3_d2      vdd        vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: balances the 2-fin pull-down

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cq0           q0           vss {cwire}
Cq1           q1           vss {cwire}
Cq2           q2           vss {cwire}
Cq3           q3           vss {cwire}
Cdk0          dk0          vss {cwire}
Cdk1          dk1          vss {cwire}
Cdk2          dk2          vss {cwire}
Cdk3          dk3          vss {cwire}
Cw0           w0           vss {cwire}
Cw1           w1           vss {cwire}
Cw2           w2           vss {cwire}
Cw3           w3           vss {cwire}
Cdkb0         dkb0         vss {cwire}
Cdkb1         dkb1         vss {cwire}
Cdkb2         dkb2         vss {cwire}
Cdkb3         dkb3         vss {cwire}
Cck0          ck0          vss {cwire}
Cck2          ck2          vss {cwire}
Cck3          ck3          vss {cwire}
Ce0_x         e0_x         vss {cwire}
Ce0_y         e0_y         vss {cwire}
Ce0_qb        e0_qb        vss {cwire}
Ce0_s1        e0_s1        vss {cwire}
Ce0_s2        e0_s2        vss {cwire}
Ce0_s3        e0_s3        vss {cwire}
Cearly0       early0       vss {cwire}
Ce1_x         e1_x         vss {cwire}
Ce1_y         e1_y         vss {cwire}
Ce1_qb        e1_qb        vss {cwire}
Ce1_s1        e1_s1        vss {cwire}
Ce1_s2        e1_s2        vss {cwire}
Ce1_s3        e1_s3        vss {cwire}
Cearly1       early1       vss {cwire}
Ce2_x         e2_x         vss {cwire}
Ce2_y         e2_y         vss {cwire}
Ce2_qb        e2_qb        vss {cwire}
Ce2_s1        e2_s1        vss {cwire}
Ce2_s2        e2_s2        vss {cwire}
Ce2_s3        e2_s3        vss {cwire}
Cearly2       early2       vss {cwire}
Cw0_x         w0_x         vss {cwire}
Cw0_y         w0_y         vss {cwire}
Cw0_qb        w0_qb        vss {cwire}
Cw0_s1        w0_s1        vss {cwire}
Cw0_s2        w0_s2        vss {cwire}
Cw0_s3        w0_s3        vss {cwire}
Cw0_d1        w0_d1        vss {cwire}
Cw0_d2        w0_d2        vss {cwire}
Cw1_x         w1_x         vss {cwire}
Cw1_y         w1_y         vss {cwire}
Cw1_qb        w1_qb        vss {cwire}
Cw1_s1        w1_s1        vss {cwire}
Cw1_s2        w1_s2        vss {cwire}
Cw1_s3        w1_s3        vss {cwire}
Cw1_d1        w1_d1        vss {cwire}
Cw1_d2        w1_d2        vss {cwire}
Cw2_x         w2_x         vss {cwire}
Cw2_y         w2_y         vss {cwire}
Cw2_qb        w2_qb        vss {cwire}
Cw2_s1        w2_s1        vss {cwire}
Cw2_s2        w2_s2        vss {cwire}
Cw2_s3        w2_s3        vss {cwire}
Cw2_d1        w2_d1        vss {cwire}
Cw2_d2        w2_d2        vss {cwire}
Cw3_x         w3_x         vss {cwire}
Cw3_y         w3_y         vss {cwire}
Cw3_qb        w3_qb        vss {cwire}
Cw3_s1        w3_s1        vss {cwire}
Cw3_s2        w3_s2        vss {cwire}
Cw3_s3        w3_s3        vss {cwire}
Cw3_d1        w3_d1        vss {cwire}
Cw3_d2        w3_d2        vss {cwire}

.ends rx_deser1to4
