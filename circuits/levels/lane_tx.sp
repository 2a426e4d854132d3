* ---------------------------------------------------------------------------
* lane_tx.sp  data lane transmitter, word input to pad
* ---------------------------------------------------------------------------

.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 ckw oe pad vdd vss

Xser8   d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 ckw q0 q1 q2 q3 vdd vss tx_ser8to4
Xser4   q0 q1 q2 q3 ck0 ck90 ck180 ck270 ser vdd vss tx_ser4to1
Xload   ser drive vdd vss tx_load
Xdriver drive oe pad vdd vss tx_driver
Xpad    pad vdd vss pad_esd

Cq0    q0    vss {cwire}
Cq1    q1    vss {cwire}
Cq2    q2    vss {cwire}
Cq3    q3    vss {cwire}
Cser   ser   vss {cwire}
Cdrive drive vss {cwire}

.ends lane_tx
