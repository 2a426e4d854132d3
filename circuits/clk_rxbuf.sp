* ---------------------------------------------------------------------------
* clk_rxbuf.sp  clock lane receive buffer, pseudo-differential
* ---------------------------------------------------------------------------

.subckt clk_rxbuf in ckp ckn vdd vss
+ dvt_vmn=0 dvt_vmp=0 dvt_g1n=0 dvt_g1p=0 dvt_g2n=0 dvt_g2p=0 dvt_g3n=0 dvt_g3p=0
+ dvt_tp1n=0 dvt_tp1p=0 dvt_tp2n=0 dvt_tp2p=0 dvt_pgn=0 dvt_pgp=0 dvt_cp2n=0 dvt_cp2p=0
+ dvt_xkpn=0 dvt_xkpp=0 dvt_xknn=0 dvt_xknp=0

* trip-point replica
Nvmn       vm      vm      vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 delvtrand={dvt_vmn} ; 1 fin: same ratio as the first inverter
Nvmp       vm      vm      vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 delvtrand={dvt_vmp} ; 2 fins: same ratio as the first inverter
Cvm        vm      vss     {50f*cscale} ; holds vm against the coupling current, which the diode alone would follow

* ac coupling
* The 50 ps high-pass turns each clock edge into a spike that crosses the
* trip point early in the edge, before the neighbours' crosstalk arrives (6 to
* 25 ps after the clock's mid crossing), and removes the pattern's baseline
* wander. Rtilt sets gin just below the trip point, so each edge is cut
* slightly above the mean of the amp output, where both edges are least
* disturbed. The tilt moves the duty cycle about twice as much at the slow
* corner as at the fast one, so no single value centres every corner, and it
* is set to split the error between them. ckp is taken after an even number
* of inversions, so it rests low when the idle clamp holds a high.
Ccouple    in      gin     {10f*cscale} ; about ten times the gate load with its Miller part, so the edge reaches gin almost whole
Rbias      gin     vm      {5e3*rscale} ; 50 ps with the coupling cap
Rtilt      gin     vss     {400e3*rscale} ; 4 mV below the trip point, splits the duty error between ss (50.6 %) and ff (49.4 %)

* gain chain
Ng1n       a       gin     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 delvtrand={dvt_g1n} ; 2 fins: first gain stage, light on the coupling cap
Ng1p       a       gin     vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_g1p} ; 4 fins: 2x the nmos, trip point near mid-rail
Ng2n       b       a       vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 delvtrand={dvt_g2n} ; 2 fins: same ratio, same trip point
Ng2p       b       a       vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_g2p} ; 4 fins: same ratio, same trip point
Ng3n       c       b       vss     vss  nmos_lvt  l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 delvtrand={dvt_g3n} ; 3 fins: taper to the split
Ng3p       c       b       vdd     vdd  pmos_lvt  l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_g3p} ; 6 fins: taper to the split

* complement path
Ntp1n      d       c       vss     vss  nmos_lvt  l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 delvtrand={dvt_tp1n} ; 3 fins: matches the pass gate path delay
Ntp1p      d       c       vdd     vdd  pmos_lvt  l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_tp1p} ; 6 fins: matches the pass gate path delay
Ntp2n      ckn     d       vss     vss  nmos_lvt  l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_tp2n} ; 6 fins: drives the first stage and the detector
Ntp2p      ckn     d       vdd     vdd  pmos_lvt  l=20n nfin=10 asej=1.190e-14 adej=1.190e-14 psej=6.280e-07 pdej=6.280e-07 delvtrand={dvt_tp2p} ; 10 fins: drives the first stage and the detector

* true path
Npgn       e       vdd     c       vss  nmos_lvt  l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 delvtrand={dvt_pgn} ; 3 fins: always on, matches the delay of the inverter beside it
Npgp       e       vss     c       vdd  pmos_lvt  l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_pgp} ; 6 fins: always on, matches the delay of the inverter beside it
Ncp2n      ckp     e       vss     vss  nmos_lvt  l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_cp2n} ; 6 fins: drives the first stage and a repeater
Ncp2p      ckp     e       vdd     vdd  pmos_lvt  l=20n nfin=10 asej=1.190e-14 adej=1.190e-14 psej=6.280e-07 pdej=6.280e-07 delvtrand={dvt_cp2p} ; 10 fins: drives the first stage and a repeater

* output crossing keepers
Nxkpn      ckp     ckn     vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 delvtrand={dvt_xkpn} ; 1 fin: pulls the crossings together
Nxkpp      ckp     ckn     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 delvtrand={dvt_xkpp} ; 2 fins: pulls the crossings together
Nxknn      ckn     ckp     vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 delvtrand={dvt_xknn} ; 1 fin: pulls the crossings together
Nxknp      ckn     ckp     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 delvtrand={dvt_xknp} ; 2 fins: pulls the crossings together

* idle clamp
* The tilt alone does not set the rest state, because the first stage's trip
* point sits about 19 mV (one sigma) from vm. With no clock, busy leaks to vss
* and Nclamp holds a high, so ckp rests low. Each rising gin edge pumps busy
* above vdd, so the clamp lets go during the first clock period.
Ndet1n     r       gin     vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: taps gin ahead of the clamp, so the first edge always pumps
Ndet1p     r       gin     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: trip near g1's
Ndet2n     s       r       vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: s rises with gin
Ndet2p     s       r       vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: s rises with gin
Cpump      s       px      {2f*cscale} ; one rising edge lifts busy past the clamp's threshold
Npumpd     px      px      vdd     vdd  pmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: restores px to vdd while s is low
Npumpi     busy    vdd     px      vdd  pmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: passes charge to busy once px rises a threshold above vdd
Nlimit     busy    busy    vdd     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeps busy within a threshold of vdd, to spare the clamp's gate oxide
Rleak      busy    vss     {10e6*rscale} ; slow against the period, so busy stays above vdd while the clock runs
Nclamp     a       busy    vdd     vdd  pmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: holds a above g2's trip for a 60 mV first-stage offset, yet passes the first edge

* wire load
Cw_in       in      vss {cwire}
Cw_ckp      ckp     vss {cwire}
Cw_ckn      ckn     vss {cwire}
Cw_vm       vm      vss {cwire}
Cw_gin      gin     vss {cwire}
Cw_a        a       vss {cwire}
Cw_b        b       vss {cwire}
Cw_c        c       vss {cwire}
Cw_d        d       vss {cwire}
Cw_e        e       vss {cwire}
Cw_r        r       vss {cwire}
Cw_s        s       vss {cwire}
Cw_px       px      vss {cwire}
Cw_busy     busy    vss {cwire}
.ends
