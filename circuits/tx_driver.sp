* ---------------------------------------------------------------------------
* tx_driver.sp  SST output driver with tri-state pre-driver
* ---------------------------------------------------------------------------

.subckt tx_driver in oe pad vdd vss

* enable complement
Noep     oeb    oe     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: static enable
Noen     oeb    oe     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: static enable

* pull-up gate chain, nand parks pg high
Nunp1    pu1    in     vdd    vdd  pmos_lvt  l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07  ; 6 fins: first taper stage
Nunp2    pu1    oe     vdd    vdd  pmos_lvt  l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07  ; 6 fins: first taper stage
Nunn1    pu1    in     pun    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: series pair of the first stage
Nunn2    pun    oe     vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: series pair of the first stage
Nuap     pu2    pu1    vdd    vdd  pmos_lvt  l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=1.384e-06 pdej=1.384e-06 ; 24 fins: fanout of about five
Nuan     pu2    pu1    vss    vss  nmos_lvt  l=20n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 ; 16 fins: fanout of about five
Nubp     pg     pu2    vdd    vdd  pmos_lvt  l=20n nfin=100 asej=1.19e-13 adej=1.19e-13 psej=5.488e-06 pdej=5.488e-06 ; 100 fins: fanout of about five into the output pmos
Nubn     pg     pu2    vss    vss  nmos_lvt  l=20n nfin=60  asej=7.14e-14 adej=7.14e-14 psej=3.328e-06 pdej=3.328e-06 ; 60 fins: fanout of about five into the output pmos

* pull-down gate chain, nor parks ng low
Ndnp1    pdp    in     vdd    vdd  pmos_lvt  l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07  ; 6 fins: series pair of the first stage
Ndnp2    pd1    oeb    pdp    vdd  pmos_lvt  l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07  ; 6 fins: series pair of the first stage
Ndnn1    pd1    in     vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: first taper stage
Ndnn2    pd1    oeb    vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: first taper stage
Ndap     pd2    pd1    vdd    vdd  pmos_lvt  l=20n nfin=24  asej=2.856e-14 adej=2.856e-14 psej=1.384e-06 pdej=1.384e-06 ; 24 fins: fanout of about five
Ndan     pd2    pd1    vss    vss  nmos_lvt  l=20n nfin=16  asej=1.904e-14 adej=1.904e-14 psej=9.52e-07 pdej=9.52e-07 ; 16 fins: fanout of about five
Ndbp     ng     pd2    vdd    vdd  pmos_lvt  l=20n nfin=50  asej=5.95e-14 adej=5.95e-14 psej=2.788e-06 pdej=2.788e-06 ; 50 fins: fanout of about five into the output nmos
Ndbn     ng     pd2    vss    vss  nmos_lvt  l=20n nfin=30  asej=3.57e-14 adej=3.57e-14 psej=1.708e-06 pdej=1.708e-06 ; 30 fins: fanout of about five into the output nmos

* output stage
Nop      dp     pg     vdd    vdd  pmos_lvt  l=20n nfin=745 asej=8.865e-13 adej=8.865e-13 psej=4.032e-05 pdej=4.032e-05 ; 745 fins: matches the nmos leg, 10 ohm of the 50
Non      dn     ng     vss    vss  nmos_lvt  l=20n nfin=540 asej=6.426e-13 adej=6.426e-13 psej=2.925e-05 pdej=2.925e-05 ; 540 fins: 10 ohm, so the resistor sets most of the spread
Rup      dp     pad    {39*rscale}      ; 39 ohm: most of the 50 ohm, so both legs track
Rdn      dn     pad    {39*rscale}      ; 39 ohm: most of the 50 ohm, so both legs track

* wire load
Cin      in     vss    {cwire}
Coe      oe     vss    {cwire}
Cpad     pad    vss    {cwire}
Coeb     oeb    vss    {cwire}
Cpu1     pu1    vss    {cwire}
Cpu2     pu2    vss    {cwire}
Cpg      pg     vss    {cwire}
Cpd1     pd1    vss    {cwire}
Cpd2     pd2    vss    {cwire}
Cng      ng     vss    {cwire}
Cpun     pun    vss    {cwire}
Cpdp     pdp    vss    {cwire}
Cdp      dp     vss    {cwire}
Cdn      dn     vss    {cwire}
.ends tx_driver
