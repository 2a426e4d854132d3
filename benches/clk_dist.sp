clk_dist bench: one phase over 400 um of M6 with eight lane loads
* ---------------------------------------------------------------------------
* clk_dist.sp  one phase through the 400 um distribution
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Source
* ---------------------------------------------------------------------------
Vsup vdd 0 {vdd}
Vph  src 0 PULSE(0 {vdd} 100p 18.75p 18.75p 106.25p 250p)
Rph  src tap0 100

* ---------------------------------------------------------------------------
* Segments
* ---------------------------------------------------------------------------
* Each segment is one repeater and 50 um of M6 (11.8619 ohm/um, 0.176146 fF/um)
* as 2 pi sections of 296.5 ohm and 4.40 fF, ending at a lane's deskew input.

* tap0 to tap1
Xrep0 tap0 drv0 vdd 0 clk_dist
Cw0_0a drv0    0 {2.202f*cscale}
Rw0_0  drv0    w0_0    {296.55*rscale}
Cw0_0b w0_0    0 {2.202f*cscale}
Cw0_1a w0_0    0 {2.202f*cscale}
Rw0_1  w0_0    tap1    {296.55*rscale}
Cw0_1b tap1    0 {2.202f*cscale}
Nln0        lane1      tap1       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Nlp0        lane1      tap1       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Cl0 lane1 0 {cwire}

* tap1 to tap2
Xrep1 tap1 drv1 vdd 0 clk_dist
Cw1_0a drv1    0 {2.202f*cscale}
Rw1_0  drv1    w1_0    {296.55*rscale}
Cw1_0b w1_0    0 {2.202f*cscale}
Cw1_1a w1_0    0 {2.202f*cscale}
Rw1_1  w1_0    tap2    {296.55*rscale}
Cw1_1b tap2    0 {2.202f*cscale}
Nln1        lane2      tap2       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Nlp1        lane2      tap2       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Cl1 lane2 0 {cwire}

* tap2 to tap3
Xrep2 tap2 drv2 vdd 0 clk_dist
Cw2_0a drv2    0 {2.202f*cscale}
Rw2_0  drv2    w2_0    {296.55*rscale}
Cw2_0b w2_0    0 {2.202f*cscale}
Cw2_1a w2_0    0 {2.202f*cscale}
Rw2_1  w2_0    tap3    {296.55*rscale}
Cw2_1b tap3    0 {2.202f*cscale}
Nln2        lane3      tap3       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Nlp2        lane3      tap3       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Cl2 lane3 0 {cwire}

* tap3 to tap4
Xrep3 tap3 drv3 vdd 0 clk_dist
Cw3_0a drv3    0 {2.202f*cscale}
Rw3_0  drv3    w3_0    {296.55*rscale}
Cw3_0b w3_0    0 {2.202f*cscale}
Cw3_1a w3_0    0 {2.202f*cscale}
Rw3_1  w3_0    tap4    {296.55*rscale}
Cw3_1b tap4    0 {2.202f*cscale}
Nln3        lane4      tap4       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Nlp3        lane4      tap4       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Cl3 lane4 0 {cwire}

* tap4 to tap5
Xrep4 tap4 drv4 vdd 0 clk_dist
Cw4_0a drv4    0 {2.202f*cscale}
Rw4_0  drv4    w4_0    {296.55*rscale}
Cw4_0b w4_0    0 {2.202f*cscale}
Cw4_1a w4_0    0 {2.202f*cscale}
Rw4_1  w4_0    tap5    {296.55*rscale}
Cw4_1b tap5    0 {2.202f*cscale}
Nln4        lane5      tap5       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Nlp4        lane5      tap5       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Cl4 lane5 0 {cwire}

* tap5 to tap6
Xrep5 tap5 drv5 vdd 0 clk_dist
Cw5_0a drv5    0 {2.202f*cscale}
Rw5_0  drv5    w5_0    {296.55*rscale}
Cw5_0b w5_0    0 {2.202f*cscale}
Cw5_1a w5_0    0 {2.202f*cscale}
Rw5_1  w5_0    tap6    {296.55*rscale}
Cw5_1b tap6    0 {2.202f*cscale}
Nln5        lane6      tap6       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Nlp5        lane6      tap6       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Cl5 lane6 0 {cwire}

* tap6 to tap7
Xrep6 tap6 drv6 vdd 0 clk_dist
Cw6_0a drv6    0 {2.202f*cscale}
Rw6_0  drv6    w6_0    {296.55*rscale}
Cw6_0b w6_0    0 {2.202f*cscale}
Cw6_1a w6_0    0 {2.202f*cscale}
Rw6_1  w6_0    tap7    {296.55*rscale}
Cw6_1b tap7    0 {2.202f*cscale}
Nln6        lane7      tap7       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Nlp6        lane7      tap7       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Cl6 lane7 0 {cwire}

* tap7 to tap8
Xrep7 tap7 drv7 vdd 0 clk_dist
Cw7_0a drv7    0 {2.202f*cscale}
Rw7_0  drv7    w7_0    {296.55*rscale}
Cw7_0b w7_0    0 {2.202f*cscale}
Cw7_1a w7_0    0 {2.202f*cscale}
Rw7_1  w7_0    tap8    {296.55*rscale}
Cw7_1b tap8    0 {2.202f*cscale}
Nln7        lane8      tap8       0          0    nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Nlp7        lane8      tap8       vdd        vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; lane load: 8 fins against the 9 of a deskew input
Cl7 lane8 0 {cwire}

* ---------------------------------------------------------------------------
* Measurements at the far lane
* ---------------------------------------------------------------------------
.tran 0.5p 1.6n
.meas tran hop0     trig v(tap0) val={vdd/2} rise=4 targ v(tap1) val={vdd/2} rise=4
.meas tran hop1     trig v(tap1) val={vdd/2} rise=4 targ v(tap2) val={vdd/2} rise=4
.meas tran hop2     trig v(tap2) val={vdd/2} rise=4 targ v(tap3) val={vdd/2} rise=4
.meas tran hop3     trig v(tap3) val={vdd/2} rise=4 targ v(tap4) val={vdd/2} rise=4
.meas tran hop4     trig v(tap4) val={vdd/2} rise=4 targ v(tap5) val={vdd/2} rise=4
.meas tran hop5     trig v(tap5) val={vdd/2} rise=4 targ v(tap6) val={vdd/2} rise=4
.meas tran hop6     trig v(tap6) val={vdd/2} rise=4 targ v(tap7) val={vdd/2} rise=4
.meas tran hop7     trig v(tap7) val={vdd/2} rise=4 targ v(tap8) val={vdd/2} rise=4
.meas tran t10      when v(tap8)={0.1*vdd} rise=4
.meas tran t90      when v(tap8)={0.9*vdd} rise=4
.meas tran f90      when v(tap8)={0.9*vdd} fall=4
.meas tran f10      when v(tap8)={0.1*vdd} fall=4
.meas tran rise4    when v(tap8)={vdd/2} rise=4
.meas tran fall4    when v(tap8)={vdd/2} fall=4
.meas tran rise5    when v(tap8)={vdd/2} rise=5
.meas tran delay_ps param='(hop0+hop1+hop2+hop3+hop4+hop5+hop6+hop7)*1e12'
.meas tran slew_ps  param='(t90-t10)*1e12'
.meas tran fall_ps  param='(f10-f90)*1e12'
.meas tran duty_pct param='100*(fall4-rise4)/(rise5-rise4)'
.end
