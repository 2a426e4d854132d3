* ---------------------------------------------------------------------------
* rx_refgen.sp  fifth-scale replica of rx_amp on its termination
* ---------------------------------------------------------------------------

.subckt rx_refgen ref vdd vss dvt_pd=0 dvt_pu=0

* replica termination
* Five times the rx_term resistors, so the replica input sits where the idle
* pad does for the same Rf loading.
Rtop term vdd {500*rscale}
Rbot term vss {500*rscale}

* replica inverter
Npd ref term vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-7 pdej=2.5e-7 delvtrand={dvt_pd} ; 3 fins: rx_amp pull-down divided by 5
Npu ref term vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-7 pdej=3.04e-7 delvtrand={dvt_pu} ; 4 fins: rx_amp pull-up divided by 5

* feedback
Rfb term ref {13.5k*rscale}

* kickback reservoir
* The four data slicers kick ref at every clock edge, while the replica
* output is about 10 kohm. 1 pF holds a kick of about 0.3 fC from one slicer
* to 0.3 mV. Its time constant with the replica is about 10 ns, so ref is
* taken from the operating point and not from a cold start.
Cdec ref vss {1p*cscale}

* wire load
Cterm term vss {cwire}
Cref  ref  vss {cwire}

.ends rx_refgen
