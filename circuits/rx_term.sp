* ---------------------------------------------------------------------------
* rx_term.sp  split termination to mid-rail
* ---------------------------------------------------------------------------

.subckt rx_term pad vdd vss

* 50 ohm to vdd/2 as a Thevenin pair
Rup pad vdd {100*rscale}
Rdn pad vss {100*rscale}

* wire load
Cpad pad vss {cwire}

.ends rx_term
