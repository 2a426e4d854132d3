* ---------------------------------------------------------------------------
* dll_cp.sp  DLL charge pump and loop capacitor
* ---------------------------------------------------------------------------

.subckt dll_cp up dn iref rstb vctrl vdd vss

* reference mirror
Nrefp1     iref    iref    rm1     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: diode for the bench reference current
Nrefp2     rm1     iref    vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: stacked like the source, so the copy holds at the pump output
Nmirp1     nbias   iref    rm2     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: copies the reference into the nmos diode
Nmirp2     rm2     iref    vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: stacked with the copy
Nmirn1     nbias   nbias   rm3     vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: diode, mirrored 1:1 into the sink
Nmirn2     rm3     nbias   vss     vss  nmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: stacked like the sink

* up source
Nupinvn    upb     up      vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: drives the 20-fin switch
Nupinvp    upb     up      vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: drives the 20-fin switch
Nsrcp1     psrc    iref    ps2     vdd  pmos_lvt  l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 ; 32 fins: pump current eight times the reference, for the vctrl load of 80 deskew lines
Nsrcp2     ps2     iref    vdd     vdd  pmos_lvt  l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 ; 32 fins: stack doubles the output resistance, keeps up and down matched
Nupsw      vctrl   upb     psrc    vdd  pmos_lvt  l=20n nfin=20 asej=2.380e-14 adej=2.380e-14 psej=1.168e-06 pdej=1.168e-06 ; 20 fins: the weaker pmos needs 2.5x the nmos switch, so the pump nets zero at lock

* down sink
Nsnkn1     nsnk    nbias   ns2     vss  nmos_lvt  l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 ; 32 fins: matches the source
Nsnkn2     ns2     nbias   vss     vss  nmos_lvt  l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 ; 32 fins: stack doubles the output resistance
Ndninvn    dnb     dn      vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: same driver as the up side
Ndninvp    dnb     dn      vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: same driver as the up side
Ndnbufn    dnd     dnb     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: drives the 8-fin switch
Ndnbufp    dnd     dnb     vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: drives the 8-fin switch
Ndnsw      vctrl   dnd     nsnk    vss  nmos_lvt  l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 ; 8 fins: scaled with the sink

* preset and loop filter
Npreset    vctrl   rstb    vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: pulls vctrl and the lanes' deskew load to the minimum-delay end in reset
Cloop      vctrl   vss     {160f*cscale} ; with the pump, loop gain 0.2 (slow) to 1 (fast) per cycle on the bench;
* the 80 deskew lines of 16 lanes add about 230 fF of gate load in the lane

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
.ends
