* ---------------------------------------------------------------------------
* tx_ser8to4.sp  8:4 serialiser flops on quarter-rate phases
* ---------------------------------------------------------------------------

.subckt tx_ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 ckw q0 q1 q2 q3 vdd vss

* half-word select, ckw sampled on ck180 then moved to ck0
* Each select changes 1 UI clear of every sample edge that reads it, so ckw
* may arrive up to about 90 ps after ck0.
Nsbt1n   ckw    ck0    sbm    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nsbt1p   ckw    ck180  sbm    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nsbi1p   sbmb   sbm    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master, drives the slave pass gate
Nsbi1n   sbmb   sbm    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master, drives the slave pass gate
Nsbi2p   sbmf   sbmb   vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nsbi2n   sbmf   sbmb   vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nsbt2n   sbmf   ck180  sbm    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nsbt2p   sbmf   ck0    sbm    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nsbt3n   sbmb   ck180  sbb    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nsbt3p   sbmb   ck0    sbb    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nsbi3p   sb     sbb    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave and output
Nsbi3n   sb     sbb    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave and output
Nsbi4p   sbsf   sb     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nsbi4n   sbsf   sb     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nsbt4n   sbsf   ck0    sbb    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate
Nsbt4p   sbsf   ck180  sbb    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate
Nsat1n   sb     ck180  sam    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nsat1p   sb     ck0    sam    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nsai1p   samb   sam    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master, drives the slave pass gate
Nsai1n   samb   sam    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master, drives the slave pass gate
Nsai2p   samf   samb   vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nsai2n   samf   samb   vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nsat2n   samf   ck0    sam    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nsat2p   samf   ck180  sam    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nsat3n   samb   ck0    sab    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nsat3p   samb   ck180  sab    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nsai3p   sa     sab    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave and output
Nsai3n   sa     sab    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave and output
Nsai4p   sasf   sa     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nsai4n   sasf   sa     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nsat4n   sasf   ck180  sab    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate
Nsat4p   sasf   ck0    sab    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate

* q0: mux d0/d4, flop on ck180
Nm0hn    d0     sa     x0     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm0hp    d0     sab    x0     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm0ln    d4     sab    x0     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm0lp    d4     sa     x0     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nf0t1n   x0     ck0    f0m    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nf0t1p   x0     ck180  f0m    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nf0i1p   f0mb   f0m    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master, drives the slave pass gate
Nf0i1n   f0mb   f0m    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master, drives the slave pass gate
Nf0i2p   f0mf   f0mb   vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nf0i2n   f0mf   f0mb   vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nf0t2n   f0mf   ck180  f0m    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nf0t2p   f0mf   ck0    f0m    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nf0t3n   f0mb   ck180  f0s    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nf0t3p   f0mb   ck0    f0s    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nf0i3p   q0     f0s    vdd    vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: slave and output
Nf0i3n   q0     f0s    vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave and output
Nf0i4p   f0sf   q0     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nf0i4n   f0sf   q0     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nf0t4n   f0sf   ck0    f0s    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate
Nf0t4p   f0sf   ck180  f0s    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate

* q1: mux d1/d5, flop on ck270
Nm1hn    d1     sa     x1     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm1hp    d1     sab    x1     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm1ln    d5     sab    x1     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm1lp    d5     sa     x1     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nf1t1n   x1     ck90   f1m    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nf1t1p   x1     ck270  f1m    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nf1i1p   f1mb   f1m    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master, drives the slave pass gate
Nf1i1n   f1mb   f1m    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master, drives the slave pass gate
Nf1i2p   f1mf   f1mb   vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nf1i2n   f1mf   f1mb   vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nf1t2n   f1mf   ck270  f1m    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nf1t2p   f1mf   ck90   f1m    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nf1t3n   f1mb   ck270  f1s    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nf1t3p   f1mb   ck90   f1s    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nf1i3p   q1     f1s    vdd    vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: slave and output
Nf1i3n   q1     f1s    vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave and output
Nf1i4p   f1sf   q1     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nf1i4n   f1sf   q1     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nf1t4n   f1sf   ck90   f1s    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate
Nf1t4p   f1sf   ck270  f1s    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate

* q2: mux d2/d6, flop on ck0
Nm2hn    d6     sb     x2     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm2hp    d6     sbb    x2     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm2ln    d2     sbb    x2     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm2lp    d2     sb     x2     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nf2t1n   x2     ck180  f2m    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nf2t1p   x2     ck0    f2m    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nf2i1p   f2mb   f2m    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master, drives the slave pass gate
Nf2i1n   f2mb   f2m    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master, drives the slave pass gate
Nf2i2p   f2mf   f2mb   vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nf2i2n   f2mf   f2mb   vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nf2t2n   f2mf   ck0    f2m    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nf2t2p   f2mf   ck180  f2m    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nf2t3n   f2mb   ck0    f2s    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nf2t3p   f2mb   ck180  f2s    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nf2i3p   q2     f2s    vdd    vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: slave and output
Nf2i3n   q2     f2s    vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave and output
Nf2i4p   f2sf   q2     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nf2i4n   f2sf   q2     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nf2t4n   f2sf   ck180  f2s    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate
Nf2t4p   f2sf   ck0    f2s    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate

* q3: mux d3/d7, flop on ck90
Nm3hn    d7     sb     x3     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm3hp    d7     sbb    x3     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm3ln    d3     sbb    x3     vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nm3lp    d3     sb     x3     vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: pass gate into a flop input
Nf3t1n   x3     ck270  f3m    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nf3t1p   x3     ck90   f3m    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master pass gate, open while ck is low
Nf3i1p   f3mb   f3m    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: master, drives the slave pass gate
Nf3i1n   f3mb   f3m    vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master, drives the slave pass gate
Nf3i2p   f3mf   f3mb   vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nf3i2n   f3mf   f3mb   vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback, weaker than the pass gate
Nf3t2n   f3mf   ck90   f3m    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nf3t2p   f3mf   ck270  f3m    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: master feedback gate
Nf3t3n   f3mb   ck90   f3s    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nf3t3p   f3mb   ck270  f3s    vdd  pmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave pass gate, open while ck is high
Nf3i3p   q3     f3s    vdd    vdd  pmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: slave and output
Nf3i3n   q3     f3s    vss    vss  nmos_lvt  l=20n nfin=2   asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07  ; 2 fins: slave and output
Nf3i4p   f3sf   q3     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nf3i4n   f3sf   q3     vss    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback, weaker than the pass gate
Nf3t4n   f3sf   ck270  f3s    vss  nmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate
Nf3t4p   f3sf   ck90   f3s    vdd  pmos_lvt  l=20n nfin=1   asej=1.19e-15 adej=1.19e-15 psej=1.42e-07 pdej=1.42e-07  ; 1 fin: slave feedback gate

* wire load
Cd0      d0     vss    {cwire}
Cd1      d1     vss    {cwire}
Cd2      d2     vss    {cwire}
Cd3      d3     vss    {cwire}
Cd4      d4     vss    {cwire}
Cd5      d5     vss    {cwire}
Cd6      d6     vss    {cwire}
Cd7      d7     vss    {cwire}
Cck0     ck0    vss    {cwire}
Cck90    ck90   vss    {cwire}
Cck180   ck180  vss    {cwire}
Cck270   ck270  vss    {cwire}
Cckw     ckw    vss    {cwire}
Cq0      q0     vss    {cwire}
Cq1      q1     vss    {cwire}
Cq2      q2     vss    {cwire}
Cq3      q3     vss    {cwire}
Csb      sb     vss    {cwire}
Csbb     sbb    vss    {cwire}
Csa      sa     vss    {cwire}
Csab     sab    vss    {cwire}
Csbm     sbm    vss    {cwire}
Csbmb    sbmb   vss    {cwire}
Csbmf    sbmf   vss    {cwire}
Csbsf    sbsf   vss    {cwire}
Csam     sam    vss    {cwire}
Csamb    samb   vss    {cwire}
Csamf    samf   vss    {cwire}
Csasf    sasf   vss    {cwire}
Cx0      x0     vss    {cwire}
Cf0m     f0m    vss    {cwire}
Cf0mb    f0mb   vss    {cwire}
Cf0mf    f0mf   vss    {cwire}
Cf0sf    f0sf   vss    {cwire}
Cf0s     f0s    vss    {cwire}
Cx1      x1     vss    {cwire}
Cf1m     f1m    vss    {cwire}
Cf1mb    f1mb   vss    {cwire}
Cf1mf    f1mf   vss    {cwire}
Cf1sf    f1sf   vss    {cwire}
Cf1s     f1s    vss    {cwire}
Cx2      x2     vss    {cwire}
Cf2m     f2m    vss    {cwire}
Cf2mb    f2mb   vss    {cwire}
Cf2mf    f2mf   vss    {cwire}
Cf2sf    f2sf   vss    {cwire}
Cf2s     f2s    vss    {cwire}
Cx3      x3     vss    {cwire}
Cf3m     f3m    vss    {cwire}
Cf3mb    f3mb   vss    {cwire}
Cf3mf    f3mf   vss    {cwire}
Cf3sf    f3sf   vss    {cwire}
Cf3s     f3s    vss    {cwire}
.ends tx_ser8to4
