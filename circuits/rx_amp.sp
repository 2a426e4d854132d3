* ---------------------------------------------------------------------------
* rx_amp.sp  resistive-feedback inverter amplifier
* ---------------------------------------------------------------------------

.subckt rx_amp in out vdd vss dvt_pd=0 dvt_pu=0

* inverter
Npd out in vss vss nmos_lvt l=20n nfin=15 asej=1.785e-14 adej=1.785e-14 psej=8.98e-7 pdej=8.98e-7 delvtrand={dvt_pd} ; 15 fins: with the pull-up about 1.3 mS at slow, for 10 GHz at gain 3
Npu out in vdd vdd pmos_lvt l=20n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=11.68e-7 pdej=11.68e-7 delvtrand={dvt_pu} ; 20 fins: 4/3 of the pull-down puts the trip point near vdd/2

* feedback
* Rf/(1+gain) is the load on the pad (about 530 ohm at typical), so Rf
* is kept at the largest value that still gives the gain at the slow corner.
Rfb in out {2.7k*rscale}

* wire load
Cin  in  vss {cwire}
Cout out vss {cwire}

.ends rx_amp
