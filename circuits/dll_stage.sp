* ---------------------------------------------------------------------------
* dll_stage.sp  starved pseudo-differential delay stage
* ---------------------------------------------------------------------------

.subckt dll_stage inp inn vctrl outp outn vdd vss dvt_np=0 dvt_pp=0 dvt_nn=0 dvt_pn=0

* pmos bias replica
Nbiasn     vbp     vctrl   vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: a sixth of the foot, so the bias branch costs little
Nbiasp     vbp     vbp     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: diode, mirrored x6 into the head

* starved rails
Nfootn     vn      vctrl   vss     vss  nmos_lvt  l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: sets the fall current from vctrl, 21.5 ps minimum delay at slow into a repeater and a stage
Nheadp     vp      vbp     vdd     vdd  pmos_lvt  l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.360e-07 pdej=7.360e-07 ; 12 fins: 6x the diode, matches the foot current
Rfloorn    vn      vss     {12e3*rscale} ; keeps the line running at vctrl = 0, about 60 ps a stage at slow, so the line stays under one period
Rfloorp    vdd     vp      {12e3*rscale} ; matched to the foot floor

* drivers
Ndrvnp     outp    inn     vn      vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_np} ; 4 fins: stronger than the keeper, so the foot sets the edge
Ndrvpp     outp    inn     vp      vdd  pmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 delvtrand={dvt_pp} ; 8 fins: 2x the nmos for the weaker pmos
Ndrvnn     outn    inp     vn      vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_nn} ; 4 fins: matched to the other side
Ndrvpn     outn    inp     vp      vdd  pmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 delvtrand={dvt_pn} ; 8 fins: matched to the other side

* cross-coupled keepers
Nkeepnp    outp    outn    vn      vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: half the driver, holds the two outputs together
Nkeeppp    outp    outn    vp      vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: half the driver
Nkeepnn    outn    outp    vn      vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: matched to the other side
Nkeeppn    outn    outp    vp      vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: matched to the other side

* wire load
Cw_inp      inp     vss {cwire}
Cw_inn      inn     vss {cwire}
Cw_vctrl    vctrl   vss {cwire}
Cw_outp     outp    vss {cwire}
Cw_outn     outn    vss {cwire}
Cw_vbp      vbp     vss {cwire}
Cw_vn       vn      vss {cwire}
Cw_vp       vp      vss {cwire}
.ends
