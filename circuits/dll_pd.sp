* ---------------------------------------------------------------------------
* dll_pd.sp  phase-frequency detector, first reference edge ignored
* ---------------------------------------------------------------------------

.subckt dll_pd ref fb rstb up dn vdd vss

* input buffers
Nbr1n      rb      ref     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: trip near mid-rail, so a slow edge is timed at its middle
Nbr1p      rb      ref     vdd     vdd  pmos_lvt  l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: trip near mid-rail
Nbr2n      rbuf    rb      vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: sharp edge into the flop
Nbr2p      rbuf    rb      vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: sharp edge into the flop
Nbr3n      rbe     rb      vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: own clock for the enable flop, so both detector flops see equal loads
Nbr3p      rbe     rb      vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: own clock for the enable flop
Nbf1n      fbb     fb      vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: same as the reference buffer
Nbf1p      fbb     fb      vdd     vdd  pmos_lvt  l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: same as the reference buffer
Nbf3n      fbe     fbb     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: dummy for the enable clock load
Nbf3p      fbe     fbb     vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: dummy for the enable clock load
Nbf2n      fbuf    fbb     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: same as the reference buffer
Nbf2p      fbuf    fbb     vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: same as the reference buffer
Cskew      rb      vss     {0.01f*cscale} ; reference path trim, near zero as ref and fb leave identical stages

* enable after the first reference edge
Nrinvn     rsti    rstb    vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: reset inverter, static
Nrinvp     rsti    rstb    vdd     vdd  pmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: reset inverter, static
Nrspe      se      rsti    vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: blocks the arm path during reset
Narme      me      rbe     se      vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: arms the flop while the clock is low
Nclre      me      rsti    vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: clears the armed node
Npree      ye      rbe     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge while the clock is low
Nevce      ye      rbe     ee      vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate on the rising edge
Nevae      ee      me      vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: stacked with the clock device
Nhlde      ye      rstb    vdd     vdd  pmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: holds the precharge during reset
Noupe      en      ye      vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output pull-up
Nodne      en      ye      he      vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output pull-down, clocked
Nocke      he      rbe     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: stacked with the output pull-down
Norste     en      rsti    vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: clears the output quickly, keeps the reset pulse short
Neinvn     enb     en      vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: enable inverter
Neinvp     enb     en      vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: enable inverter

* reference flop, raises vctrl
Nrspu      su      clr     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: blocks the arm path during reset
Narmu      mu      rbuf    su      vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: arms the flop while the clock is low
Nclru      mu      clr     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: clears the armed node
Npreu      yu      rbuf    vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge while the clock is low
Nevcu      yu      rbuf    eu      vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate on the rising edge
Nevau      eu      mu      vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: stacked with the clock device
Nhldu      yu      clrb    vdd     vdd  pmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: holds the precharge during reset
Noupu      up      yu      vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output pull-up
Nodnu      up      yu      hu      vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output pull-down, clocked
Nocku      hu      rbuf    vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: stacked with the output pull-down
Norstu     up      clr     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: clears the output quickly, keeps the reset pulse short

* feedback flop, lowers vctrl
Nrspd      sd      clr     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: blocks the arm path during reset
Narmd      md      fbuf    sd      vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: arms the flop while the clock is low
Nclrd      md      clr     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: clears the armed node
Npred      yd      fbuf    vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: precharge while the clock is low
Nevcd      yd      fbuf    ed      vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: evaluate on the rising edge
Nevad      ed      md      vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: stacked with the clock device
Nhldd      yd      clrb    vdd     vdd  pmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: holds the precharge during reset
Noupd      dn      yd      vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output pull-up
Nodnd      dn      yd      hd      vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: output pull-down, clocked
Nockd      hd      fbuf    vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: stacked with the output pull-down
Norstd     dn      clr     vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: clears the output quickly, keeps the reset pulse short

* clear on both or before enable
Naoin1     clrb    up      a1      vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: up and dn in series
Naoin2     a1      dn      vss     vss  nmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: up and dn in series
Naoin3     clrb    enb     vss     vss  nmos_lvt  l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: holds the clear until enabled
Naoip1     a2      up      vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: up and dn in parallel
Naoip2     a2      dn      vdd     vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: up and dn in parallel
Naoip3     clrb    enb     a2      vdd  pmos_lvt  l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: in series with the pair
Nclinvn    clr     clrb    vss     vss  nmos_lvt  l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: drives the clear devices of both flops
Nclinvp    clr     clrb    vdd     vdd  pmos_lvt  l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: drives the clear devices of both flops

* wire load
Cw_ref      ref     vss {cwire}
Cw_fb       fb      vss {cwire}
Cw_rstb     rstb    vss {cwire}
Cw_up       up      vss {cwire}
Cw_dn       dn      vss {cwire}
Cw_rb       rb      vss {cwire}
Cw_rbuf     rbuf    vss {cwire}
Cw_rbe      rbe     vss {cwire}
Cw_fbb      fbb     vss {cwire}
Cw_fbe      fbe     vss {cwire}
Cw_fbuf     fbuf    vss {cwire}
Cw_rsti     rsti    vss {cwire}
Cw_se       se      vss {cwire}
Cw_me       me      vss {cwire}
Cw_ye       ye      vss {cwire}
Cw_ee       ee      vss {cwire}
Cw_en       en      vss {cwire}
Cw_he       he      vss {cwire}
Cw_enb      enb     vss {cwire}
Cw_su       su      vss {cwire}
Cw_clr      clr     vss {cwire}
Cw_mu       mu      vss {cwire}
Cw_yu       yu      vss {cwire}
Cw_eu       eu      vss {cwire}
Cw_clrb     clrb    vss {cwire}
Cw_hu       hu      vss {cwire}
Cw_sd       sd      vss {cwire}
Cw_md       md      vss {cwire}
Cw_yd       yd      vss {cwire}
Cw_ed       ed      vss {cwire}
Cw_hd       hd      vss {cwire}
Cw_a1       a1      vss {cwire}
Cw_a2       a2      vss {cwire}
.ends
