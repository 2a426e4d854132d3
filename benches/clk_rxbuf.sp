* clk_rxbuf duty cycle at the corner
* ---------------------------------------------------------------------------
* clk_rxbuf.sp  clock receive buffer duty cycle bench
* ---------------------------------------------------------------------------

.param half=125p edge=25p swing=0.3

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock lane amp output, 4 GHz about mid-rail, through 100 ohm
Vamp amp_s 0 PULSE({vdd/2-swing/2} {vdd/2+swing/2} 300p {edge} {edge} {half-edge} {2*half})
Ramp amp_s amp 100
Camp amp 0 2f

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

.tran 0.5p 7n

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
.end
