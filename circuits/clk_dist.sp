* ---------------------------------------------------------------------------
* clk_dist.sp  non-inverting repeater of the phase distribution
* ---------------------------------------------------------------------------

.subckt clk_dist in out vdd vss dvt_n1=0 dvt_p1=0 dvt_n2=0 dvt_p2=0
N1n         mid        in         vss        vss  nmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_n1} ; input load about a quarter of the driver
N1p         mid        in         vdd        vdd  pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.360e-07 pdej=7.360e-07 delvtrand={dvt_p1} ; input load about a quarter of the driver
N2n         out        mid        vss        vss  nmos_lvt l=20n nfin=20 asej=2.380e-14 adej=2.380e-14 psej=1.168e-06 pdej=1.168e-06 delvtrand={dvt_n2} ; drives 50 um of M6 and one lane
N2p         out        mid        vdd        vdd  pmos_lvt l=20n nfin=40 asej=4.760e-14 adej=4.760e-14 psej=2.248e-06 pdej=2.248e-06 delvtrand={dvt_p2} ; drives 50 um of M6 and one lane

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cin           in           vss {cwire}
Cout          out          vss {cwire}
Cmid          mid          vss {cwire}

.ends clk_dist
