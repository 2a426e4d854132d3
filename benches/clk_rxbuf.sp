* clk_rxbuf duty cycle on the received clock at the corner
* ---------------------------------------------------------------------------
* clk_rxbuf.sp  clock receive buffer duty cycle bench
* ---------------------------------------------------------------------------

.param half=125p edge=15p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* ck0 with real edges into the clock lane driver
Vck0 ck0_s 0 PULSE(0 {vdd} 100p {edge/0.8} {edge/0.8} {half-edge/0.8} {2*half})
Rck0 ck0_s ck0 150
Voe  oe_s  0 {vdd}
Roe  oe_s  oe 1k

* transmit side
Xtx    ck0 oe pad_tx vdd vss tx_driver
Xtxpad pad_tx vdd vss pad_esd

* channel, both neighbours idle at mid-rail through 50 ohm and terminated
Xch    agg_a_in agg_a_out pad_tx pad_rx agg_b_in agg_b_out vdd vss pkg_channel
Vidle  idle 0 {vdd/2}
Ragin  idle agg_a_in 50
Rbgin  idle agg_b_in 50
Xapadn agg_a_in  vdd vss pad_esd
Xbpadn agg_b_in  vdd vss pad_esd
Xapadf agg_a_out vdd vss pad_esd
Xbpadf agg_b_out vdd vss pad_esd
Xaterm agg_a_out vdd vss rx_term
Xbterm agg_b_out vdd vss rx_term

* receive front end
Xterm  pad_rx vdd vss rx_term
Xrxpad pad_rx vdd vss pad_esd
Xamp   pad_rx amp vdd vss rx_amp

* device under test
Xbuf amp ckp ckn vdd vss clk_rxbuf

* the two dummy front stages of the DLL, each output with a repeater input
Vload vload 0 {0.55*vdd}
Xda ckp ckn vload dap dan vdd vss dll_stage
Xd0 dap dan vload d0p d0n vdd vss dll_stage
Nrapn rap dap vss vss nmos_lvt l=20n nfin=6  asej=7.14e-15  adej=7.14e-15  psej=4.12e-7 pdej=4.12e-7
Nrapp rap dap vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-7 pdej=7.36e-7
Nrann ran dan vss vss nmos_lvt l=20n nfin=6  asej=7.14e-15  adej=7.14e-15  psej=4.12e-7 pdej=4.12e-7
Nranp ran dan vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-7 pdej=7.36e-7
Crap rap 0 1f
Cran ran 0 1f
Cd0p d0p 0 4f
Cd0n d0n 0 4f

* wire load
Cck0    ck0    0 {cwire}
Cpadtx  pad_tx 0 {cwire}
Cpadrx  pad_rx 0 {cwire}
Camp    amp    0 {cwire}

* A 2 ps step moved the tt duty by 0.01 % and the half period by 0.03 ps
* against 1 ps, at less than half the CPU time.
.options klu
.tran 2p 7n

* duty over the last eight periods, whichever level each output starts at
.meas tran ckp_r16 when v(ckp)={vdd/2} rise=16
.meas tran ckp_f16 when v(ckp)={vdd/2} fall=16
.meas tran ckp_f17 when v(ckp)={vdd/2} fall=17
.meas tran ckp_r24 when v(ckp)={vdd/2} rise=24
.meas tran ckp_f24 when v(ckp)={vdd/2} fall=24
.meas tran ckp_f25 when v(ckp)={vdd/2} fall=25
.meas tran ckn_r16 when v(ckn)={vdd/2} rise=16
.meas tran ckn_f16 when v(ckn)={vdd/2} fall=16
.meas tran ckn_f17 when v(ckn)={vdd/2} fall=17
.meas tran ckn_r24 when v(ckn)={vdd/2} rise=24
.meas tran ckn_f24 when v(ckn)={vdd/2} fall=24
.meas tran ckn_f25 when v(ckn)={vdd/2} fall=25
.meas tran duty_pct   param='100*((ckp_f16 > ckp_r16 ? ckp_f16 : ckp_f17) - ckp_r16 + (ckp_f24 > ckp_r24 ? ckp_f24 : ckp_f25) - ckp_r24)/(2*(ckp_r24-ckp_r16)/8)'
.meas tran duty_n_pct param='100*((ckn_f16 > ckn_r16 ? ckn_f16 : ckn_f17) - ckn_r16 + (ckn_f24 > ckn_r24 ? ckn_f24 : ckn_f25) - ckn_r24)/(2*(ckn_r24-ckn_r16)/8)'

* half period at the line's reference, d0p rise to d0n rise
.meas tran d0p_r16 when v(d0p)={vdd/2} rise=16
.meas tran d0n_r16 when v(d0n)={vdd/2} rise=16
.meas tran d0n_r17 when v(d0n)={vdd/2} rise=17
.meas tran half_ps param='1e12*((d0n_r16 > d0p_r16 ? d0n_r16 : d0n_r17) - d0p_r16)'
.end
