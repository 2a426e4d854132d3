mon_slicer decision time at both ends of the monitor span
* ---------------------------------------------------------------------------
* mon_slicer.sp  monitor slicer decision time at 0.15 V and 0.55 V
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vck   ckr  0 pulse(0 {vdd} 50p 18.75p 18.75p 106.25p 250p)
Rck   ckr  clk 200

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* One decision a cycle, each input set in the middle of the precharge before
* its edge:  +10 mV and -10 mV at 0.15 V, then +10 mV and -10 mV at 0.55 V.
Vp    inps 0 pwl(0 0.155  240p 0.155  260p 0.145  490p 0.145  510p 0.555  740p 0.555  760p 0.545)
Vn    inns 0 pwl(0 0.145  240p 0.145  260p 0.155  490p 0.155  510p 0.545  740p 0.545  760p 0.555)
Rp    inps inp 500
Rn    inns inn 500

* ---------------------------------------------------------------------------
* Monitor slicer
* ---------------------------------------------------------------------------
X1    inp inn clk q qb vdd vss mon_slicer

* rx_monret input load
Nlqn  lq  q  vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07
Nlqp  lq  q  vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07
Nlbn  lb  qb vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07
Nlbp  lb  qb vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=3.04e-07 pdej=3.04e-07

.option rshunt=1e10 noopiter
.tran 1p 1050p

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.meas tran tc0 when v(clk)='vdd/2' rise=1
.meas tran tc1 when v(clk)='vdd/2' rise=2
.meas tran tc2 when v(clk)='vdd/2' rise=3
.meas tran tc3 when v(clk)='vdd/2' rise=4

* q before the next edge
.meas tran q0 find v(q) at=290p
.meas tran q1 find v(q) at=540p
.meas tran q2 find v(q) at=790p
.meas tran q3 find v(q) at=1040p
.meas tran right_low  param='(q0 > vdd/2 ? 1 : 0) * (q1 < vdd/2 ? 1 : 0)'
.meas tran right_high param='(q2 > vdd/2 ? 1 : 0) * (q3 < vdd/2 ? 1 : 0)'

* clock to q, q starting from the undecided operating point
.meas tran tq0 when v(q)='vdd/2' rise=1
.meas tran tq1 when v(q)='vdd/2' fall=1
.meas tran tq2 when v(q)='vdd/2' rise=2
.meas tran tq3 when v(q)='vdd/2' fall=2
.meas tran tdec_low_ps  param='max(tq0 - tc0, tq1 - tc1) * 1e12'
.meas tran tdec_high_ps param='max(tq2 - tc2, tq3 - tc3) * 1e12'

.end
