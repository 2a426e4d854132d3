* ---------------------------------------------------------------------------
* tx_load.sp  resistive-feedback inverter load of the serialiser
* ---------------------------------------------------------------------------

.subckt tx_load ser out vdd vss
Nlp      out    ser    vdd    vdd  pmos_lvt  l=20n nfin=6   asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07  ; 6 fins: gain into the pre-driver, loads ser lightly
Nln      out    ser    vss    vss  nmos_lvt  l=20n nfin=4   asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07  ; 4 fins: gain into the pre-driver, loads ser lightly
Rf       out    ser    {12000*rscale}   ; 12 kohm: holds ser at the trip point between pulses, leaves the tri-state swing

* wire load
Cser     ser    vss    {cwire}
Cout     out    vss    {cwire}
.ends tx_load
