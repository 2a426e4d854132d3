* ---------------------------------------------------------------------------
* dll_stage.sp  starved pseudo-differential delay stage
* ---------------------------------------------------------------------------

.subckt dll_stage inp inn vctrl outp outn vdd vss dvt_np=0 dvt_pp=0 dvt_nn=0 dvt_pn=0
+ dvt_biasn=0 dvt_biasp=0 dvt_foot=0 dvt_head=0 dvt_knp=0 dvt_kpp=0 dvt_knn=0 dvt_kpn=0

* pmos bias replica
Nbiasn     vbp     vctrl   vss     vss  nmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 delvtrand={dvt_biasn} ; 8 fins: its offset moves the head current most, so it is sized near the foot
Nbiasp     vbp     vbp     vdd     vdd  pmos_lvt  l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.520e-07 pdej=9.520e-07 delvtrand={dvt_biasp} ; 16 fins: diode, mirrored x1.125 into the head

* starved rails
Nfootn     vn      vctrl   vss     vss  nmos_lvt  l=20n nfin=9  asej=1.071e-14 adej=1.071e-14 psej=5.740e-07 pdej=5.740e-07 delvtrand={dvt_foot} ; 9 fins: sets the fall current from vctrl, 22 ps minimum delay at slow (25 ps with doubled wire loads)
Nheadp     vp      vbp     vdd     vdd  pmos_lvt  l=20n nfin=18 asej=2.142e-14 adej=2.142e-14 psej=1.060e-06 pdej=1.060e-06 delvtrand={dvt_head} ; 18 fins: 1.125x the diode, matches the foot current
Rfloorn    vn      vss     {6.5e3*rscale} ; keeps the line running at vctrl = 0, about 59 ps a stage at slow, so the line stays under one period
Rfloorp    vdd     vp      {6.5e3*rscale} ; matched to the foot floor

* drivers
Ndrvnp     outp    inn     vn      vss  nmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 delvtrand={dvt_np} ; 8 fins: about the foot's width, so the foot and not the driver sets the edge at the fast end
Ndrvpp     outp    inn     vp      vdd  pmos_lvt  l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.520e-07 pdej=9.520e-07 delvtrand={dvt_pp} ; 16 fins: 2x the nmos for the weaker pmos
Ndrvnn     outn    inp     vn      vss  nmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 delvtrand={dvt_nn} ; 8 fins: matched to the other side
Ndrvpn     outn    inp     vp      vdd  pmos_lvt  l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.520e-07 pdej=9.520e-07 delvtrand={dvt_pn} ; 16 fins: matched to the other side

* cross-coupled keepers
Nkeepnp    outp    outn    vn      vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_knp} ; 4 fins: half the driver, holds the two outputs together
Nkeeppp    outp    outn    vp      vdd  pmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 delvtrand={dvt_kpp} ; 8 fins: half the driver
Nkeepnn    outn    outp    vn      vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_knn} ; 4 fins: matched to the other side
Nkeeppn    outn    outp    vp      vdd  pmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 delvtrand={dvt_kpn} ; 8 fins: matched to the other side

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
