* ---------------------------------------------------------------------------
* tx_ser4to1.sp  4:1 serialiser of pulse-gated tri-state inverters
* ---------------------------------------------------------------------------

.subckt tx_ser4to1 q0 q1 q2 q3 ck0 ck90 ck180 ck270 ser vdd vss

* UI 0: ck0 high and ck90 low
N0pd     u0a    q0     vdd    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N0p1     u0b    ck90   u0a    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N0p2     ser    ck180  u0b    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N0n2     ser    ck0    d0a    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI
N0n1     d0a    ck270  d0b    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI
N0nd     d0b    q0     vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI

* UI 1: ck90 high and ck180 low
N1pd     u1a    q1     vdd    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N1p1     u1b    ck180  u1a    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N1p2     ser    ck270  u1b    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N1n2     ser    ck90   d1a    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI
N1n1     d1a    ck0    d1b    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI
N1nd     d1b    q1     vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI

* UI 2: ck180 high and ck270 low
N2pd     u2a    q2     vdd    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N2p1     u2b    ck270  u2a    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N2p2     ser    ck0    u2b    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N2n2     ser    ck180  d2a    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI
N2n1     d2a    ck90   d2b    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI
N2nd     d2b    q2     vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI

* UI 3: ck270 high and ck0 low
N3pd     u3a    q3     vdd    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N3p1     u3b    ck0    u3a    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N3p2     ser    ck90   u3b    vdd  pmos_lvt  l=20n nfin=8   asej=9.52e-15 adej=9.52e-15 psej=5.2e-07 pdej=5.2e-07    ; 8 fins: three-high pmos stack, 2x the nmos
N3n2     ser    ck270  d3a    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI
N3n1     d3a    ck180  d3b    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI
N3nd     d3b    q3     vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: three-high stack drives ser in a UI

* wire load
Cq0      q0     vss    {cwire}
Cq1      q1     vss    {cwire}
Cq2      q2     vss    {cwire}
Cq3      q3     vss    {cwire}
Cck0     ck0    vss    {cwire}
Cck90    ck90   vss    {cwire}
Cck180   ck180  vss    {cwire}
Cck270   ck270  vss    {cwire}
Cser     ser    vss    {cwire}
Cu0a     u0a    vss    {cwire}
Cu0b     u0b    vss    {cwire}
Cd0a     d0a    vss    {cwire}
Cd0b     d0b    vss    {cwire}
Cu1a     u1a    vss    {cwire}
Cu1b     u1b    vss    {cwire}
Cd1a     d1a    vss    {cwire}
Cd1b     d1b    vss    {cwire}
Cu2a     u2a    vss    {cwire}
Cu2b     u2b    vss    {cwire}
Cd2a     d2a    vss    {cwire}
Cd2b     d2b    vss    {cwire}
Cu3a     u3a    vss    {cwire}
Cu3b     u3b    vss    {cwire}
Cd3a     d3a    vss    {cwire}
Cd3b     d3b    vss    {cwire}
.ends tx_ser4to1
