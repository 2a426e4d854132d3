* ---------------------------------------------------------------------------
* tx_dist.sp  TX phases and word clock to the far lane
* ---------------------------------------------------------------------------
* The four TX phases and ckw run from the clock input on five copies of the
* RX phase_route (clock_lane.sp). The clock lane's tx_driver and the TX
* clk_div2 stay at the clock input, so a lane's data leaves its pad one route
* delay after the forwarded clock and its sampling phases arrive one route
* delay after the DLL. The two delays cancel, and every lane trains to about
* the same deskew code at every corner.
*
* Each tap carries one lane's ck0 load: 48 gate fins of tx_ser8to4 and
* tx_ser4to1 at about 0.05 fF a fin, and wire. ck90 and ck270 (36 fins) and
* ckw (one pass gate) carry dummy gates up to that load in every lane, so
* the five routes stay matched. The far lane's dummies are the capacitors
* at the end. The first tap (first0 to firstw) is brought out for benches
* that run the nearest lane too, whose serialiser then sits on that tap's
* lumped lane load.

.subckt tx_dist ck0 ck90 ck180 ck270 ckw first0 first90 first180 first270 firstw
+ far0 far90 far180 far270 farw vdd vss

* routes
Xroute0   ck0    far0    first0   vdd vss phase_route lane_load=2.6f
Xroute90  ck90   far90   first90  vdd vss phase_route lane_load=2.6f
Xroute180 ck180  far180  first180 vdd vss phase_route lane_load=2.6f
Xroute270 ck270  far270  first270 vdd vss phase_route lane_load=2.6f
Xroutew   ckw    farw    firstw   vdd vss phase_route lane_load=2.6f

* far-lane dummies
Cdm90     far90  vss 0.6f
Cdm270    far270 vss 0.6f
Cdmw      farw   vss 2.05f

.ends tx_dist
