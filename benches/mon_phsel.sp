mon_phsel bench: delay from each phase to out
* ---------------------------------------------------------------------------
* mon_phsel.sp  delay of every path of the phase mux
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------
* Eight 4 GHz phases 31.25 ps apart, 15 ps edges, each through 100 ohm.
Vsup vdd 0 {vdd}
Vph0 src0 0 PULSE(0 {vdd} 100.0p 18.75p 18.75p 106.25p 250p)
Rph0 src0 ph0 100
Vph1 src1 0 PULSE(0 {vdd} 131.25p 18.75p 18.75p 106.25p 250p)
Rph1 src1 ph1 100
Vph2 src2 0 PULSE(0 {vdd} 162.5p 18.75p 18.75p 106.25p 250p)
Rph2 src2 ph2 100
Vph3 src3 0 PULSE(0 {vdd} 193.75p 18.75p 18.75p 106.25p 250p)
Rph3 src3 ph3 100
Vph4 src4 0 PULSE(0 {vdd} 225.0p 18.75p 18.75p 106.25p 250p)
Rph4 src4 ph4 100
Vph5 src5 0 PULSE(0 {vdd} 256.25p 18.75p 18.75p 106.25p 250p)
Rph5 src5 ph5 100
Vph6 src6 0 PULSE(0 {vdd} 287.5p 18.75p 18.75p 106.25p 250p)
Rph6 src6 ph6 100
Vph7 src7 0 PULSE(0 {vdd} 318.75p 18.75p 18.75p 106.25p 250p)
Rph7 src7 ph7 100

* ---------------------------------------------------------------------------
* One mux for every select code
* ---------------------------------------------------------------------------
* Every phase drives all eight muxes, so each sees the same load.
Vlow  low 0 0
Xmux0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 low low low out0 vdd 0 mon_phsel
Nln0        load0      out0       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Nlp0        load0      out0       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Cl0 load0 0 {cwire}
Xmux1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd low low out1 vdd 0 mon_phsel
Nln1        load1      out1       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Nlp1        load1      out1       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Cl1 load1 0 {cwire}
Xmux2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 low vdd low out2 vdd 0 mon_phsel
Nln2        load2      out2       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Nlp2        load2      out2       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Cl2 load2 0 {cwire}
Xmux3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vdd low out3 vdd 0 mon_phsel
Nln3        load3      out3       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Nlp3        load3      out3       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Cl3 load3 0 {cwire}
Xmux4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 low low vdd out4 vdd 0 mon_phsel
Nln4        load4      out4       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Nlp4        load4      out4       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Cl4 load4 0 {cwire}
Xmux5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd low vdd out5 vdd 0 mon_phsel
Nln5        load5      out5       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Nlp5        load5      out5       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Cl5 load5 0 {cwire}
Xmux6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 low vdd vdd out6 vdd 0 mon_phsel
Nln6        load6      out6       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Nlp6        load6      out6       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Cl6 load6 0 {cwire}
Xmux7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vdd vdd out7 vdd 0 mon_phsel
Nln7        load7      out7       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Nlp7        load7      out7       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; deskew input load
Cl7 load7 0 {cwire}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Off tristate stacks leave nodes with no DC path, and at the cold fast corner
* the operating point is singular, so the run starts from zero node voltages.
.tran 0.5p 1.3n uic
.meas tran rise0 trig v(ph0) val={vdd/2} rise=1 td=580.0p targ v(out0) val={vdd/2} rise=1 td=580.0p
.meas tran rise1 trig v(ph1) val={vdd/2} rise=1 td=611.25p targ v(out1) val={vdd/2} rise=1 td=611.25p
.meas tran rise2 trig v(ph2) val={vdd/2} rise=1 td=642.5p targ v(out2) val={vdd/2} rise=1 td=642.5p
.meas tran rise3 trig v(ph3) val={vdd/2} rise=1 td=673.75p targ v(out3) val={vdd/2} rise=1 td=673.75p
.meas tran rise4 trig v(ph4) val={vdd/2} rise=1 td=705.0p targ v(out4) val={vdd/2} rise=1 td=705.0p
.meas tran rise5 trig v(ph5) val={vdd/2} rise=1 td=736.25p targ v(out5) val={vdd/2} rise=1 td=736.25p
.meas tran rise6 trig v(ph6) val={vdd/2} rise=1 td=767.5p targ v(out6) val={vdd/2} rise=1 td=767.5p
.meas tran rise7 trig v(ph7) val={vdd/2} rise=1 td=798.75p targ v(out7) val={vdd/2} rise=1 td=798.75p
.meas tran fall0 trig v(ph0) val={vdd/2} fall=1 td=705.0p targ v(out0) val={vdd/2} fall=1 td=705.0p
.meas tran fall1 trig v(ph1) val={vdd/2} fall=1 td=736.25p targ v(out1) val={vdd/2} fall=1 td=736.25p
.meas tran fall2 trig v(ph2) val={vdd/2} fall=1 td=767.5p targ v(out2) val={vdd/2} fall=1 td=767.5p
.meas tran fall3 trig v(ph3) val={vdd/2} fall=1 td=798.75p targ v(out3) val={vdd/2} fall=1 td=798.75p
.meas tran fall4 trig v(ph4) val={vdd/2} fall=1 td=830.0p targ v(out4) val={vdd/2} fall=1 td=830.0p
.meas tran fall5 trig v(ph5) val={vdd/2} fall=1 td=861.25p targ v(out5) val={vdd/2} fall=1 td=861.25p
.meas tran fall6 trig v(ph6) val={vdd/2} fall=1 td=892.5p targ v(out6) val={vdd/2} fall=1 td=892.5p
.meas tran fall7 trig v(ph7) val={vdd/2} fall=1 td=923.75p targ v(out7) val={vdd/2} fall=1 td=923.75p
.meas tran path_spread_ps param='(max(max(max(max(max(max(max(rise0,rise1),rise2),rise3),rise4),rise5),rise6),rise7)-min(min(min(min(min(min(min(rise0,rise1),rise2),rise3),rise4),rise5),rise6),rise7))*1e12'
.meas tran fall_spread_ps param='(max(max(max(max(max(max(max(fall0,fall1),fall2),fall3),fall4),fall5),fall6),fall7)-min(min(min(min(min(min(min(fall0,fall1),fall2),fall3),fall4),fall5),fall6),fall7))*1e12'
.meas tran delay_ps param='rise0*1e12'
.end
