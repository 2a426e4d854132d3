tx_driver output impedance and idle leakage
* ---------------------------------------------------------------------------
* tx_driver.sp  driver half impedances and high-impedance leakage
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and levels
* ---------------------------------------------------------------------------
Vdd   vdd   0    {vdd}
Vss   vss   0    0
Vhigh high  0    {vdd}
Vmid  mid   0    {vdd/2}

* ---------------------------------------------------------------------------
* Half impedances into 50 ohm at mid-rail, the Thevenin view of the split termination
* ---------------------------------------------------------------------------
Xup   high  high padup   vdd vss tx_driver
Rup   padup mid  50
Xdn   vss   high paddn   vdd vss tx_driver
Rdn   paddn mid  50

* ---------------------------------------------------------------------------
* Leakage with oe low, pad held at either rail
* ---------------------------------------------------------------------------
Xzlo  high  vss  padlo   vdd vss tx_driver
Vzlo  padlo vss  0
Xzhi  vss   vss  padhi   vdd vss tx_driver
Vzhi  padhi vdd  0

.control
op
let supply = v(vdd)
let pullup_ohm = (supply - v(padup)) / ((v(padup) - supply/2) / 50)
let pulldown_ohm = v(paddn) / ((supply/2 - v(paddn)) / 50)
let imbalance_pct = 200 * abs(pullup_ohm - pulldown_ohm) / (pullup_ohm + pulldown_ohm)
let pad_leakage_ua = 1e6 * max(abs(i(vzlo)), abs(i(vzhi)))
print pullup_ohm pulldown_ohm imbalance_pct pad_leakage_ua
.endc
.end
