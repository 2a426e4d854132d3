* ---------------------------------------------------------------------------
* rx_refgen.sp  trimmed three-fifths replica of rx_amp
* ---------------------------------------------------------------------------

.subckt rx_refgen rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 ref vdd vss dvt_pd=0 dvt_pu=0

* ---------------------------------------------------------------------------
* Replica inverter
* ---------------------------------------------------------------------------
Npd    ref    term   vss    vss  nmos_lvt l=20n nfin=9  asej=1.071e-14 adej=1.071e-14 psej=5.740e-07 pdej=5.740e-07 delvtrand={dvt_pd} ; 9 fins: 3/5 of the rx_amp pull-down, so the replica mismatch stays near the amplifier's own
Npu    ref    term   vdd    vdd  pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.360e-07 pdej=7.360e-07 delvtrand={dvt_pu} ; 12 fins: 3/5 of the rx_amp pull-up, same 4/3 ratio

* feedback, 5/3 of the rx_amp resistor
Rfb    term   ref    {4.5k*rscale}

* ---------------------------------------------------------------------------
* Replica termination with trim legs
* ---------------------------------------------------------------------------
* The termination is 83.3 ohm to vdd/2 in total, 5/3 of rx_term, so the
* replica sees the amplifier's loading. Every magnitude bit has two legs that
* are always driven: at code 0 one leg pulls up and one pulls down, and a set
* bit turns both the same way, so the Thevenin resistance never moves with the
* code. Each gate is scaled with its resistor, so the on-resistance scales too
* and the weights stay binary.
Rtop   term   vdd    {195*rscale}
Rbot   term   vss    {195*rscale}

* sign inverter
Nsn    sgnb   rtrim5 vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: drives gates only
Nsp    sgnb   rtrim5 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: drives gates only

* bit 0: xa0 = bit and sign, ya0 = not (bit and not sign)
Nbn0   bb0    rtrim0 vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nbp0   bb0    rtrim0 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxn0   xa0    bb0    vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxs0   xa0    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxp0   xa0    bb0    xm0    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxq0   xm0    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyn0   ya0    rtrim0 ym0    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nys0   ym0    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyp0   ya0    rtrim0 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyq0   ya0    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nun0   ua0    xa0    vss    vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: on-resistance scaled with the leg
Nup0   ua0    xa0    vdd    vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: matches the nmos on-resistance
Ndn0   da0    ya0    vss    vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: on-resistance scaled with the leg
Ndp0   da0    ya0    vdd    vdd  pmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: matches the nmos on-resistance
* bleeders on the stack nodes, without which the operating point fails at ff
Rxm0   xm0    vss    {1e9*rscale}
Rym0   ym0    vss    {1e9*rscale}
* 35.7 kohm leg: largest step 7.4 mV at ff, reach past 4 sigma at ss
Rua0   term   ua0    {35700*rscale}
Rda0   term   da0    {35700*rscale}

* bit 1
Nbn1   bb1    rtrim1 vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nbp1   bb1    rtrim1 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxn1   xa1    bb1    vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxs1   xa1    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxp1   xa1    bb1    xm1    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxq1   xm1    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyn1   ya1    rtrim1 ym1    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nys1   ym1    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyp1   ya1    rtrim1 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyq1   ya1    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nun1   ua1    xa1    vss    vss  nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: on-resistance scaled with the leg
Nup1   ua1    xa1    vdd    vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: matches the nmos on-resistance
Ndn1   da1    ya1    vss    vss  nmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: on-resistance scaled with the leg
Ndp1   da1    ya1    vdd    vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: matches the nmos on-resistance
Rxm1   xm1    vss    {1e9*rscale}
Rym1   ym1    vss    {1e9*rscale}
Rua1   term   ua1    {17850*rscale}
Rda1   term   da1    {17850*rscale}

* bit 2
Nbn2   bb2    rtrim2 vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nbp2   bb2    rtrim2 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxn2   xa2    bb2    vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxs2   xa2    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxp2   xa2    bb2    xm2    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxq2   xm2    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyn2   ya2    rtrim2 ym2    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nys2   ym2    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyp2   ya2    rtrim2 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyq2   ya2    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nun2   ua2    xa2    vss    vss  nmos_lvt l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 ; 8 fins: on-resistance scaled with the leg
Nup2   ua2    xa2    vdd    vdd  pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.360e-07 pdej=7.360e-07 ; 12 fins: matches the nmos on-resistance
Ndn2   da2    ya2    vss    vss  nmos_lvt l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 ; 8 fins: on-resistance scaled with the leg
Ndp2   da2    ya2    vdd    vdd  pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.360e-07 pdej=7.360e-07 ; 12 fins: matches the nmos on-resistance
Rxm2   xm2    vss    {1e9*rscale}
Rym2   ym2    vss    {1e9*rscale}
Rua2   term   ua2    {8925*rscale}
Rda2   term   da2    {8925*rscale}

* bit 3
Nbn3   bb3    rtrim3 vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nbp3   bb3    rtrim3 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxn3   xa3    bb3    vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxs3   xa3    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxp3   xa3    bb3    xm3    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxq3   xm3    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyn3   ya3    rtrim3 ym3    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nys3   ym3    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyp3   ya3    rtrim3 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyq3   ya3    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nun3   ua3    xa3    vss    vss  nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.520e-07 pdej=9.520e-07 ; 16 fins: on-resistance scaled with the leg
Nup3   ua3    xa3    vdd    vdd  pmos_lvt l=20n nfin=24 asej=2.856e-14 adej=2.856e-14 psej=1.384e-06 pdej=1.384e-06 ; 24 fins: matches the nmos on-resistance
Ndn3   da3    ya3    vss    vss  nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=9.520e-07 pdej=9.520e-07 ; 16 fins: on-resistance scaled with the leg
Ndp3   da3    ya3    vdd    vdd  pmos_lvt l=20n nfin=24 asej=2.856e-14 adej=2.856e-14 psej=1.384e-06 pdej=1.384e-06 ; 24 fins: matches the nmos on-resistance
Rxm3   xm3    vss    {1e9*rscale}
Rym3   ym3    vss    {1e9*rscale}
Rua3   term   ua3    {4462.5*rscale}
Rda3   term   da3    {4462.5*rscale}

* bit 4
Nbn4   bb4    rtrim4 vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nbp4   bb4    rtrim4 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxn4   xa4    bb4    vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxs4   xa4    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxp4   xa4    bb4    xm4    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nxq4   xm4    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyn4   ya4    rtrim4 ym4    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nys4   ym4    sgnb   vss    vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyp4   ya4    rtrim4 vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nyq4   ya4    sgnb   vdd    vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static logic, drives gates only
Nun4   ua4    xa4    vss    vss  nmos_lvt l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 ; 32 fins: on-resistance scaled with the leg
Nup4   ua4    xa4    vdd    vdd  pmos_lvt l=20n nfin=48 asej=5.712e-14 adej=5.712e-14 psej=2.680e-06 pdej=2.680e-06 ; 48 fins: matches the nmos on-resistance
Ndn4   da4    ya4    vss    vss  nmos_lvt l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 ; 32 fins: on-resistance scaled with the leg
Ndp4   da4    ya4    vdd    vdd  pmos_lvt l=20n nfin=48 asej=5.712e-14 adej=5.712e-14 psej=2.680e-06 pdej=2.680e-06 ; 48 fins: matches the nmos on-resistance
Rxm4   xm4    vss    {1e9*rscale}
Rym4   ym4    vss    {1e9*rscale}
Rua4   term   ua4    {2231.25*rscale}
Rda4   term   da4    {2231.25*rscale}

* ---------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------
* The four data slicers kick ref at every clock edge. 1 pF in all holds a
* kick of about 0.3 fC from one slicer to 0.3 mV. It is split between the
* rails in the ratio of ref's own supply sensitivity, so ref follows a supply
* step as the amplifier output does.
Cdup   ref    vdd    {0.5p*cscale}
Cddn   ref    vss    {0.5p*cscale}

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_rtrim0  rtrim0  vss {cwire}
Cw_rtrim1  rtrim1  vss {cwire}
Cw_rtrim2  rtrim2  vss {cwire}
Cw_rtrim3  rtrim3  vss {cwire}
Cw_rtrim4  rtrim4  vss {cwire}
Cw_rtrim5  rtrim5  vss {cwire}
Cw_ref     ref     vss {cwire}
Cw_term    term    vss {cwire}
Cw_sgnb    sgnb    vss {cwire}
Cw_bb0     bb0     vss {cwire}
Cw_xa0     xa0     vss {cwire}
Cw_xm0     xm0     vss {cwire}
Cw_ya0     ya0     vss {cwire}
Cw_ym0     ym0     vss {cwire}
Cw_ua0     ua0     vss {cwire}
Cw_da0     da0     vss {cwire}
Cw_bb1     bb1     vss {cwire}
Cw_xa1     xa1     vss {cwire}
Cw_xm1     xm1     vss {cwire}
Cw_ya1     ya1     vss {cwire}
Cw_ym1     ym1     vss {cwire}
Cw_ua1     ua1     vss {cwire}
Cw_da1     da1     vss {cwire}
Cw_bb2     bb2     vss {cwire}
Cw_xa2     xa2     vss {cwire}
Cw_xm2     xm2     vss {cwire}
Cw_ya2     ya2     vss {cwire}
Cw_ym2     ym2     vss {cwire}
Cw_ua2     ua2     vss {cwire}
Cw_da2     da2     vss {cwire}
Cw_bb3     bb3     vss {cwire}
Cw_xa3     xa3     vss {cwire}
Cw_xm3     xm3     vss {cwire}
Cw_ya3     ya3     vss {cwire}
Cw_ym3     ym3     vss {cwire}
Cw_ua3     ua3     vss {cwire}
Cw_da3     da3     vss {cwire}
Cw_bb4     bb4     vss {cwire}
Cw_xa4     xa4     vss {cwire}
Cw_xm4     xm4     vss {cwire}
Cw_ya4     ya4     vss {cwire}
Cw_ym4     ym4     vss {cwire}
Cw_ua4     ua4     vss {cwire}
Cw_da4     da4     vss {cwire}

.ends rx_refgen
