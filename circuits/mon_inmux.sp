* ---------------------------------------------------------------------------
* mon_inmux.sp  monitor input select, amp or pad
* ---------------------------------------------------------------------------

.subckt mon_inmux amp pad sel out vdd vss

* select inverter
Nsn selb sel vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-7 pdej=1.42e-7 ; 1 fin: drives two gates, quasi-static
Nsp selb sel vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.42e-7 pdej=1.42e-7 ; 1 fin: drives two gates, quasi-static

* amp path, on while sel is low
Nan amp selb out vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-7 pdej=1.96e-7 ; 2 fins: with the pmos 5.2 kohm or less from 0.1 to 0.6 V at slow, light on the amp output
Nap amp sel  out vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-7 pdej=2.5e-7 ; 3 fins: balances the nmos so the on resistance stays flat over the range

* pad path, on while sel is high
Npn pad sel  out vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-7 pdej=1.96e-7 ; 2 fins: as the amp path, so both reads see one source resistance
Npp pad selb out vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-7 pdej=2.5e-7 ; 3 fins: as the amp path

* wire load
Camp  amp  vss {cwire}
Cpad  pad  vss {cwire}
Csel  sel  vss {cwire}
Cselb selb vss {cwire}
Cout  out  vss {cwire}

.ends mon_inmux
