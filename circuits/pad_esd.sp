* ---------------------------------------------------------------------------
* pad_esd.sp  pad and ESD load, lumped
* ---------------------------------------------------------------------------

.subckt pad_esd pad vdd vss

* pad, bump and ESD diodes as one capacitor
Cesd pad vss {120f*cscale}

* wire load
Cpad pad vss {cwire}

.ends pad_esd
