* ---------------------------------------------------------------------------
* dll_cp.sp  DLL charge pump and loop capacitor
* ---------------------------------------------------------------------------

.subckt dll_cp up dn iref rstb vctrl vdd vss
+ dvt_refp1=0 dvt_refp2=0 dvt_mirp1=0 dvt_mirp2=0 dvt_mirn1=0
+ dvt_mirn2=0 dvt_srcp1=0 dvt_srcp2=0 dvt_snkn1=0 dvt_snkn2=0
+ dvt_rsp1=0 dvt_rsp2=0 dvt_rsn1=0 dvt_rsn2=0 dvt_ea1=0
+ dvt_ea2=0 dvt_el1=0 dvt_el2=0 dvt_ta1=0 dvt_ta2=0

* reference mirror
Nrefp1     iref    iref    rm1     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_refp1} ; 4 fins: diode for the bench reference current
Nrefp2     rm1     iref    vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_refp2} ; 4 fins: stacked like the source, so the copy holds at the pump output
Nmirp1     nbias   iref    rm2     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_mirp1} ; 4 fins: copies the reference into the nmos diode
Nmirp2     rm2     iref    vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_mirp2} ; 4 fins: stacked with the copy
Nmirn1     nbias   nbias   rm3     vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_mirn1} ; 4 fins: diode for the amplifier tail
Nmirn2     rm3     nbias   vss     vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_mirn2} ; 4 fins: stacked like the tail

* psrc kicks the up source gate by about 35 mV at every pump edge while the
* sink gate stays put, which made the up pulses 10 % stronger than the down
* pulses. Cbias holds that gate.
Cbias      iref    vdd     {200f*cscale}

* up source
Nupinvn    upb     up      vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: drives the 20-fin switch
Nupinvp    upb     up      vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: drives the 20-fin switch
Nsrcp1     psrc    iref    ps2     vdd  pmos_lvt  l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 delvtrand={dvt_srcp1} ; 32 fins: pump current eight times the reference, for the vctrl load of 80 deskew lines
Nsrcp2     ps2     iref    vdd     vdd  pmos_lvt  l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 delvtrand={dvt_srcp2} ; 32 fins: stack doubles the output resistance
Nupsw      vctrl   upb     psrc    vdd  pmos_lvt  l=20n nfin=20 asej=2.380e-14 adej=2.380e-14 psej=1.168e-06 pdej=1.168e-06 ; 20 fins: the weaker pmos needs 2.5x the nmos switch

* down sink
Nsnkn1     nsnk    ntrack  ns2     vss  nmos_lvt  l=20n nfin=20 asej=2.380e-14 adej=2.380e-14 psej=1.168e-06 pdej=1.168e-06 delvtrand={dvt_snkn1} ; 20 fins: gate set by the error amplifier, inside its output range over the locked vctrl of every corner
Nsnkn2     ns2     ntrack  vss     vss  nmos_lvt  l=20n nfin=20 asej=2.380e-14 adej=2.380e-14 psej=1.168e-06 pdej=1.168e-06 delvtrand={dvt_snkn2} ; 20 fins: stack doubles the output resistance
Ndninvn    dnb     dn      vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: first of two inverters, the buffer drives the switch
Ndninvp    dnb     dn      vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: first of two inverters, the buffer drives the switch
Ndnbufn    dnd     dnb     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: drives the 8-fin switch
Ndnbufp    dnd     dnb     vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: drives the 8-fin switch
Ndnsw      vctrl   dnd     nsnk    vss  nmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 ; 8 fins: scaled with the sink

* replica of both paths, switches on
* The up source runs out of headroom at the slow corner (0.15 V at the
* locked vctrl of 0.52 V), so the sink is not a fixed mirror. An error
* amplifier holds the replica output at vctrl, so the sink copies the up
* current at the present vctrl and the pump nets zero charge at lock.
Nrsp1      rs1     iref    rs2     vdd  pmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 delvtrand={dvt_rsp1} ; 8 fins: a quarter of the up source
Nrsp2      rs2     iref    vdd     vdd  pmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 delvtrand={dvt_rsp2} ; 8 fins: a quarter of the up source
Nrswp      xrep    vss     rs1     vdd  pmos_lvt  l=20n nfin=5  asej=5.950e-15 adej=5.950e-15 psej=3.580e-07 pdej=3.580e-07 ; 5 fins: a quarter of the up switch, always on
Nrswn      xrep    vdd     rn1     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: a quarter of the down switch, always on
Nrsn1      rn1     ntrack  rn2     vss  nmos_lvt  l=20n nfin=5  asej=5.950e-15 adej=5.950e-15 psej=3.580e-07 pdej=3.580e-07 delvtrand={dvt_rsn1} ; 5 fins: a quarter of the sink
Nrsn2      rn2     ntrack  vss     vss  nmos_lvt  l=20n nfin=5  asej=5.950e-15 adej=5.950e-15 psej=3.580e-07 pdej=3.580e-07 delvtrand={dvt_rsn2} ; 5 fins: a quarter of the sink

* error amplifier
Nea1       od      xrep    tail    vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_ea1} ; 4 fins: nmos pair, vctrl sits at 0.35 to 0.55 V at lock
Nea2       ntrack  vctrl   tail    vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_ea2} ; 4 fins: matched to the replica side
Nel1       od      od      vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_el1} ; 4 fins: mirror load
Nel2       ntrack  od      vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_el2} ; 4 fins: mirror load
Nta1       tail    nbias   ta2     vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_ta1} ; 4 fins: 20 uA tail from the reference
Nta2       ta2     nbias   vss     vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 delvtrand={dvt_ta2} ; 4 fins: stacked with the tail
Ccomp      ntrack  vss     {100f*cscale} ; dominant pole of the replica loop

* preset and loop filter
Npreset    vctrl   rstb    vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: pulls vctrl and the lanes' deskew load to the minimum-delay end in reset
Cloop      vctrl   vss     {160f*cscale} ; with the pump, loop gain 0.2 (slow) to 1 (fast) per cycle on the bench;
* the 80 deskew lines of 16 lanes add about 260 fF of gate load in the lane

* wire load
Cw_up       up      vss {cwire}
Cw_dn       dn      vss {cwire}
Cw_iref     iref    vss {cwire}
Cw_rstb     rstb    vss {cwire}
Cw_vctrl    vctrl   vss {cwire}
Cw_rm1      rm1     vss {cwire}
Cw_nbias    nbias   vss {cwire}
Cw_rm2      rm2     vss {cwire}
Cw_rm3      rm3     vss {cwire}
Cw_upb      upb     vss {cwire}
Cw_psrc     psrc    vss {cwire}
Cw_ps2      ps2     vss {cwire}
Cw_nsnk     nsnk    vss {cwire}
Cw_ns2      ns2     vss {cwire}
Cw_dnb      dnb     vss {cwire}
Cw_dnd      dnd     vss {cwire}
Cw_ntrack   ntrack  vss {cwire}
Cw_rs1      rs1     vss {cwire}
Cw_rs2      rs2     vss {cwire}
Cw_xrep     xrep    vss {cwire}
Cw_rn1      rn1     vss {cwire}
Cw_rn2      rn2     vss {cwire}
Cw_od       od      vss {cwire}
Cw_tail     tail    vss {cwire}
Cw_ta2      ta2     vss {cwire}
.ends
