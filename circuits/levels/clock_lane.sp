* ---------------------------------------------------------------------------
* clock_lane.sp  forwarded clock, DLL and phase distribution
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Route of one clock to the far lane
* ---------------------------------------------------------------------------
* Eight repeated 50 um segments of M6 (11.86 ohm/um, 0.176 fF/um from the flow
* platform's layer RC), each two pi sections, cover the 400 um to the far lane.
* Every tap but the last carries one more lane's load, so the lane at the end
* sees the other lanes on its way. That load stands for a deskew input (3n/6p
* fins), a mon_phsel input and wire, at about 0.05 fF a gate fin. Cother is the
* first repeater (6n/12p) of the route that runs the other way. t1, the first
* lane's tap, is a port for the benches that run a lane there.

.subckt phase_route in out t1 vdd vss lane_load=0.8f
+ dvt_r0_n1=0 dvt_r0_p1=0 dvt_r0_n2=0 dvt_r0_p2=0
+ dvt_r1_n1=0 dvt_r1_p1=0 dvt_r1_n2=0 dvt_r1_p2=0
+ dvt_r2_n1=0 dvt_r2_p1=0 dvt_r2_n2=0 dvt_r2_p2=0
+ dvt_r3_n1=0 dvt_r3_p1=0 dvt_r3_n2=0 dvt_r3_p2=0
+ dvt_r4_n1=0 dvt_r4_p1=0 dvt_r4_n2=0 dvt_r4_p2=0
+ dvt_r5_n1=0 dvt_r5_p1=0 dvt_r5_n2=0 dvt_r5_p2=0
+ dvt_r6_n1=0 dvt_r6_p1=0 dvt_r6_n2=0 dvt_r6_p2=0
+ dvt_r7_n1=0 dvt_r7_p1=0 dvt_r7_n2=0 dvt_r7_p2=0
Cother in   vss  0.9f
Xrep0  in   r0   vdd vss clk_dist dvt_n1={dvt_r0_n1} dvt_p1={dvt_r0_p1} dvt_n2={dvt_r0_n2} dvt_p2={dvt_r0_p2}
Cw0a   r0   vss  {2.202f*cscale}
Rw0a   r0   m0   {296.55*rscale}
Cw0b   m0   vss  {4.404f*cscale}
Rw0b   m0   t1   {296.55*rscale}
Cw0c   t1   vss  {2.202f*cscale}
Cld0   t1   vss  {lane_load}
Cr0    r0   vss  {cwire}
Cm0    m0   vss  {cwire}
Ct1    t1   vss  {cwire}

Xrep1  t1   r1   vdd vss clk_dist dvt_n1={dvt_r1_n1} dvt_p1={dvt_r1_p1} dvt_n2={dvt_r1_n2} dvt_p2={dvt_r1_p2}
Cw1a   r1   vss  {2.202f*cscale}
Rw1a   r1   m1   {296.55*rscale}
Cw1b   m1   vss  {4.404f*cscale}
Rw1b   m1   t2   {296.55*rscale}
Cw1c   t2   vss  {2.202f*cscale}
Cld1   t2   vss  {lane_load}
Cr1    r1   vss  {cwire}
Cm1    m1   vss  {cwire}
Ct2    t2   vss  {cwire}

Xrep2  t2   r2   vdd vss clk_dist dvt_n1={dvt_r2_n1} dvt_p1={dvt_r2_p1} dvt_n2={dvt_r2_n2} dvt_p2={dvt_r2_p2}
Cw2a   r2   vss  {2.202f*cscale}
Rw2a   r2   m2   {296.55*rscale}
Cw2b   m2   vss  {4.404f*cscale}
Rw2b   m2   t3   {296.55*rscale}
Cw2c   t3   vss  {2.202f*cscale}
Cld2   t3   vss  {lane_load}
Cr2    r2   vss  {cwire}
Cm2    m2   vss  {cwire}
Ct3    t3   vss  {cwire}

Xrep3  t3   r3   vdd vss clk_dist dvt_n1={dvt_r3_n1} dvt_p1={dvt_r3_p1} dvt_n2={dvt_r3_n2} dvt_p2={dvt_r3_p2}
Cw3a   r3   vss  {2.202f*cscale}
Rw3a   r3   m3   {296.55*rscale}
Cw3b   m3   vss  {4.404f*cscale}
Rw3b   m3   t4   {296.55*rscale}
Cw3c   t4   vss  {2.202f*cscale}
Cld3   t4   vss  {lane_load}
Cr3    r3   vss  {cwire}
Cm3    m3   vss  {cwire}
Ct4    t4   vss  {cwire}

Xrep4  t4   r4   vdd vss clk_dist dvt_n1={dvt_r4_n1} dvt_p1={dvt_r4_p1} dvt_n2={dvt_r4_n2} dvt_p2={dvt_r4_p2}
Cw4a   r4   vss  {2.202f*cscale}
Rw4a   r4   m4   {296.55*rscale}
Cw4b   m4   vss  {4.404f*cscale}
Rw4b   m4   t5   {296.55*rscale}
Cw4c   t5   vss  {2.202f*cscale}
Cld4   t5   vss  {lane_load}
Cr4    r4   vss  {cwire}
Cm4    m4   vss  {cwire}
Ct5    t5   vss  {cwire}

Xrep5  t5   r5   vdd vss clk_dist dvt_n1={dvt_r5_n1} dvt_p1={dvt_r5_p1} dvt_n2={dvt_r5_n2} dvt_p2={dvt_r5_p2}
Cw5a   r5   vss  {2.202f*cscale}
Rw5a   r5   m5   {296.55*rscale}
Cw5b   m5   vss  {4.404f*cscale}
Rw5b   m5   t6   {296.55*rscale}
Cw5c   t6   vss  {2.202f*cscale}
Cld5   t6   vss  {lane_load}
Cr5    r5   vss  {cwire}
Cm5    m5   vss  {cwire}
Ct6    t6   vss  {cwire}

Xrep6  t6   r6   vdd vss clk_dist dvt_n1={dvt_r6_n1} dvt_p1={dvt_r6_p1} dvt_n2={dvt_r6_n2} dvt_p2={dvt_r6_p2}
Cw6a   r6   vss  {2.202f*cscale}
Rw6a   r6   m6   {296.55*rscale}
Cw6b   m6   vss  {4.404f*cscale}
Rw6b   m6   t7   {296.55*rscale}
Cw6c   t7   vss  {2.202f*cscale}
Cld6   t7   vss  {lane_load}
Cr6    r6   vss  {cwire}
Cm6    m6   vss  {cwire}
Ct7    t7   vss  {cwire}

Xrep7  t7   r7   vdd vss clk_dist dvt_n1={dvt_r7_n1} dvt_p1={dvt_r7_p1} dvt_n2={dvt_r7_n2} dvt_p2={dvt_r7_p2}
Cw7a   r7   vss  {2.202f*cscale}
Rw7a   r7   m7   {296.55*rscale}
Cw7b   m7   vss  {4.404f*cscale}
Rw7b   m7   out  {296.55*rscale}
Cw7c   out  vss  {2.202f*cscale}
Cr7    r7   vss  {cwire}
Cm7    m7   vss  {cwire}

.ends phase_route

* ---------------------------------------------------------------------------
* Clock lane
* ---------------------------------------------------------------------------

.subckt clock_lane ck0 rstb ckw oe pad_tx pad_rx iref rstb_dll rstb_rx
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl vctrl_lane ckw_rx vddtx vdd vss

* transmit side at the clock input, on the TX supply, with the one TX
* word clock divider
Xdivtx  ck0 rstb ckw vddtx vss clk_div2
Xtxdrv  ck0 oe pad_tx vddtx vss tx_driver
Xtxpad  pad_tx vddtx vss pad_esd

* receive front end
Xterm   pad_rx vdd vss rx_term
Xrxpad  pad_rx vdd vss pad_esd
Xamp    pad_rx camp vdd vss rx_amp
Xbuf    camp ckp ckn vdd vss clk_rxbuf

* DLL, two front dummies so that every phase and the detector reference
* leave an identical stage, and a trailing dummy so that p4 and n4 drive one
Xda     ckp ckn vctrl dap dan vdd vss dll_stage
Xd0     dap dan vctrl d0p d0n vdd vss dll_stage
X1      d0p d0n vctrl p1  n1  vdd vss dll_stage
X2      p1  n1  vctrl p2  n2  vdd vss dll_stage
X3      p2  n2  vctrl p3  n3  vdd vss dll_stage
X4      p3  n3  vctrl p4  n4  vdd vss dll_stage
Xd5     p4  n4  vctrl d5p d5n vdd vss dll_stage
Xpd     d0n p4 rstb_dll up dn vdd vss dll_pd
Xcp     up dn iref rstb_dll vctrl vdd vss dll_cp

* line nodes that drive no route carry a route input, and the two that do
* not drive the detector carry its input buffer. Every stage output also
* carries the 0.9 fF of the route that runs the other way (Cother), so the
* reference and the feedback see the same load.
Nld0nn ckwi d0n vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nld0np ckwi d0n vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Cld0n  ckwi vss {cwire}
Nln4n n4l n4 vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nln4p n4l n4 vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Cln4  n4l vss {cwire}
Nldapn dapl dap vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nldapp dapl dap vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Cldap  dapl vss {cwire}
Nldann danl dan vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=4.12e-07 pdej=4.12e-07
Nldanp danl dan vdd vdd pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.36e-07 pdej=7.36e-07
Cldan  danl vss {cwire}
Npd0pn d0pb d0p vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Npd0pp d0pb d0p vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Cpd0p  d0pb vss {cwire}
Npn4n n4b n4 vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07
Npn4p n4b n4 vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=2.5e-07 pdej=2.5e-07
Cpn4  n4b vss {cwire}

Cod0n   d0n   vss 0.9f
Con4    n4    vss 0.9f
Codap   dap   vss 0.9f
Codan   dan   vss 0.9f

* RX word clock, one divider for all lanes, on the inverted d0n (in phase with ph0)
Xdivrx  ckwi rstb_rx ckwd vdd vss clk_div2

* routes to the far lane

Xroute0 d0p  ph0    first0 vdd vss phase_route
Xroute1 p1   ph1    first1 vdd vss phase_route
Xroute2 p2   ph2    first2 vdd vss phase_route
Xroute3 p3   ph3    first3 vdd vss phase_route
Xroute4 p4   ph4    first4 vdd vss phase_route
Xroute5 n1   ph5    first5 vdd vss phase_route
Xroute6 n2   ph6    first6 vdd vss phase_route
Xroute7 n3   ph7    first7 vdd vss phase_route
Xroutew  ckwd ckw_rx firstw vdd vss phase_route

* vctrl over 400 um of M6 to the far lane; 330 fF stands for the 15 other
* lanes' five deskew lines (88 gate fins each, about 0.05 fF a fin)
Rv1     vctrl vc1        {1186*rscale}
Cv1     vc1   vss        {17.6f*cscale}
Rv2     vc1   vc2        {1186*rscale}
Cv2     vc2   vss        {17.6f*cscale}
Rv3     vc2   vc3        {1186*rscale}
Cv3     vc3   vss        {17.6f*cscale}
Rv4     vc3   vctrl_lane {1186*rscale}
Cv4     vctrl_lane vss   {8.8f*cscale}
Cvl     vctrl_lane vss   330f

* level nets
Ccamp   camp   vss {cwire}
Cckp    ckp    vss {cwire}
Cckn    ckn    vss {cwire}
Cp1     p1     vss {cwire}
Cp2     p2     vss {cwire}
Cp3     p3     vss {cwire}
Cp4     p4     vss {cwire}
Cn1     n1     vss {cwire}
Cn2     n2     vss {cwire}
Cn3     n3     vss {cwire}
Cn4     n4     vss {cwire}
Cdap    dap    vss {cwire}
Cdan    dan    vss {cwire}
Cd0p    d0p    vss {cwire}
Cd0n    d0n    vss {cwire}
Cd5p    d5p    vss {cwire}
Cd5n    d5n    vss {cwire}
Cckwi   ckwi   vss {cwire}
Cup     up     vss {cwire}
Cdn     dn     vss {cwire}
Cckwd   ckwd   vss {cwire}
Cvc1    vc1    vss {cwire}
Cvc2    vc2    vss {cwire}
Cvc3    vc3    vss {cwire}

.ends clock_lane
