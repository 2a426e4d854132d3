* ---------------------------------------------------------------------------
* clk_div2.sp  divide-by-two word clock with retimed reset
* ---------------------------------------------------------------------------

.subckt clk_div2 in rstb out vdd vss

* local clock complement
Ncip     inb    in     vdd    vdd  pmos_lvt  l=20n nfin=3   asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07    ; 3 fins: complement for two flops
Ncin     inb    in     vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: complement for two flops

* reset retiming flop
Nrt1n    rstb   inb    rm     vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nrt1p    rstb   in     rm     vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nri1p    rmb    rm     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master, drives the slave pass gate
Nri1n    rmb    rm     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master, drives the slave pass gate
Nri2p    rmf    rmb    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nri2n    rmf    rmb    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nrt2n    rmf    in     rm     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nrt2p    rmf    inb    rm     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nrt3n    rmb    in     rsb    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nrt3p    rmb    inb    rsb    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nri3p    rs     rsb    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave and output
Nri3n    rs     rsb    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave and output
Nri4p    rsf    rs     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nri4n    rsf    rs     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nrt4n    rsf    inb    rsb    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate
Nrt4p    rsf    in     rsb    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate

* toggle flop on nand(rs, tb)
Ntnpr    tn     rs     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: nand, drives one pass gate
Ntnpt    tn     tb     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: nand, drives one pass gate
Ntnnr    tn     rs     tnx    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: series pair of the nand
Ntnnt    tnx    tb     vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: series pair of the nand
Ntt1n    tn     inb    tm     vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Ntt1p    tn     in     tm     vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nti1p    tmb    tm     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master, drives the slave pass gate
Nti1n    tmb    tm     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master, drives the slave pass gate
Nti2p    tmf    tmb    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nti2n    tmf    tmb    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Ntt2n    tmf    in     tm     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Ntt2p    tmf    inb    tm     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Ntt3n    tmb    in     tq     vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Ntt3p    tmb    inb    tq     vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nti3p    tb     tq     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave and output
Nti3n    tb     tq     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave and output
Nti4p    tsf    tb     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nti4n    tsf    tb     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Ntt4n    tsf    inb    tq     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate
Ntt4p    tsf    in     tq     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate

* output buffer
Nobp     out    tb     vdd    vdd  pmos_lvt  l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07  ; 6 fins: drives ckw of 16 lanes
Nobn     out    tb     vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: drives ckw of 16 lanes

* wire load
Cin      in     vss    {cwire}
Crstb    rstb   vss    {cwire}
Cout     out    vss    {cwire}
Cinb     inb    vss    {cwire}
Crs      rs     vss    {cwire}
Crsb     rsb    vss    {cwire}
Ctq      tq     vss    {cwire}
Ctb      tb     vss    {cwire}
Crm      rm     vss    {cwire}
Crmb     rmb    vss    {cwire}
Crmf     rmf    vss    {cwire}
Crsf     rsf    vss    {cwire}
Ctn      tn     vss    {cwire}
Ctnx     tnx    vss    {cwire}
Ctm      tm     vss    {cwire}
Ctmb     tmb    vss    {cwire}
Ctmf     tmf    vss    {cwire}
Ctsf     tsf    vss    {cwire}
.ends clk_div2
