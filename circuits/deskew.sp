* ---------------------------------------------------------------------------
* deskew.sp  starved replica delay line with switched gate loads
* ---------------------------------------------------------------------------

.subckt deskew in vctrl code0 code1 code2 code3 code4 code5 out vdd vss
+ dvt_foot1=0 dvt_head1=0 dvt_drvn1=0 dvt_drvp1=0
+ dvt_foot2=0 dvt_head2=0 dvt_drvn2=0 dvt_drvp2=0
+ dvt_foot3=0 dvt_head3=0 dvt_drvn3=0 dvt_drvp3=0
+ dvt_foot4=0 dvt_head4=0 dvt_drvn4=0 dvt_drvp4=0
+ dvt_biasn=0 dvt_biasp=0

* head bias from vctrl
Nbiasn     vbp     vctrl   vss     vss  nmos_lvt l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=1.816e-06 pdej=1.816e-06 delvtrand={dvt_biasn} ; 32 fins: its offset moves all four heads at once, the largest share of the line's mismatch at 8 fins
Nbiasp     vbp     vbp     vdd     vdd  pmos_lvt l=20n nfin=64 asej=7.616e-14 adej=7.616e-14 psej=3.544e-06 pdej=3.544e-06 delvtrand={dvt_biasp} ; 64 fins: diode, mirrored x0.44 into every head

* stage 1
Nfoot1     vn1     vctrl   vss     vss  nmos_lvt l=20n nfin=14 asej=1.666e-14 adej=1.666e-14 psej=8.440e-07 pdej=8.440e-07 delvtrand={dvt_foot1} ; 14 fins: 2.3x the dll_stage foot, so a step needs few fins against the wire load
Nhead1     vp1     vbp     vdd     vdd  pmos_lvt l=20n nfin=28 asej=3.332e-14 adej=3.332e-14 psej=1.600e-06 pdej=1.600e-06 delvtrand={dvt_head1} ; 28 fins: 1.75x the diode, matches the foot
Rfloorn1   vn1     vss     {5.1e3*rscale} ; dll_stage floor scaled to the foot, keeps the line running at vctrl = 0
Rfloorp1   vdd     vp1     {5.1e3*rscale} ; matched to the foot floor
Ndrvn1     d1      in      vn1     vss  nmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 delvtrand={dvt_drvn1} ; 3 fins: below the foot, keeps the node light but the tail short
Ndrvp1     d1      in      vp1     vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_drvp1} ; 6 fins: 2x the nmos for the weaker pmos

* stage 2
Nfoot2     vn2     vctrl   vss     vss  nmos_lvt l=20n nfin=14 asej=1.666e-14 adej=1.666e-14 psej=8.440e-07 pdej=8.440e-07 delvtrand={dvt_foot2} ; as stage 1
Nhead2     vp2     vbp     vdd     vdd  pmos_lvt l=20n nfin=28 asej=3.332e-14 adej=3.332e-14 psej=1.600e-06 pdej=1.600e-06 delvtrand={dvt_head2} ; as stage 1
Rfloorn2   vn2     vss     {5.1e3*rscale}
Rfloorp2   vdd     vp2     {5.1e3*rscale}
Ndrvn2     d2      d1      vn2     vss  nmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 delvtrand={dvt_drvn2} ; as stage 1
Ndrvp2     d2      d1      vp2     vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_drvp2} ; as stage 1

* stage 3
Nfoot3     vn3     vctrl   vss     vss  nmos_lvt l=20n nfin=14 asej=1.666e-14 adej=1.666e-14 psej=8.440e-07 pdej=8.440e-07 delvtrand={dvt_foot3} ; as stage 1
Nhead3     vp3     vbp     vdd     vdd  pmos_lvt l=20n nfin=28 asej=3.332e-14 adej=3.332e-14 psej=1.600e-06 pdej=1.600e-06 delvtrand={dvt_head3} ; as stage 1
Rfloorn3   vn3     vss     {5.1e3*rscale}
Rfloorp3   vdd     vp3     {5.1e3*rscale}
Ndrvn3     d3      d2      vn3     vss  nmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 delvtrand={dvt_drvn3} ; as stage 1
Ndrvp3     d3      d2      vp3     vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_drvp3} ; as stage 1

* stage 4
Nfoot4     vn4     vctrl   vss     vss  nmos_lvt l=20n nfin=14 asej=1.666e-14 adej=1.666e-14 psej=8.440e-07 pdej=8.440e-07 delvtrand={dvt_foot4} ; as stage 1
Nhead4     vp4     vbp     vdd     vdd  pmos_lvt l=20n nfin=28 asej=3.332e-14 adej=3.332e-14 psej=1.600e-06 pdej=1.600e-06 delvtrand={dvt_head4} ; as stage 1
Rfloorn4   vn4     vss     {5.1e3*rscale}
Rfloorp4   vdd     vp4     {5.1e3*rscale}
Ndrvn4     d4      d3      vn4     vss  nmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 delvtrand={dvt_drvn4} ; as stage 1
Ndrvp4     d4      d3      vp4     vdd  pmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 delvtrand={dvt_drvp4} ; as stage 1

* slicer clock driver
Nbuf1n     ob      d4      vss     vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: light load on the last stage
Nbuf1p     ob      d4      vdd     vdd  pmos_lvt l=20n nfin=4  asej=4.760e-15 adej=4.760e-15 psej=3.040e-07 pdej=3.040e-07 ; 4 fins: light load on the last stage
Nbuf2n     out     ob      vss     vss  nmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: slicer tail and precharge gates plus one deserialiser inverter
Nbuf2p     out     ob      vdd     vdd  pmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=7.360e-07 pdej=7.360e-07 ; 12 fins: as the nmos, equal edges

* unary enables, a for codes 16 up and c for 48 up
Nnoran1    nora    code4   vss     vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static decode
Nnoran2    nora    code5   vss     vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static decode
Nnorap1    nora    code4   ya      vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static decode
Nnorap2    ya      code5   vdd     vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static decode
Nenan      ena     nora    vss     vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static decode
Nenap      ena     nora    vdd     vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static decode
Nnandn1    nandc   code4   yc      vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static decode
Nnandn2    yc      code5   vss     vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static decode
Nnandp1    nandc   code4   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static decode
Nnandp2    nandc   code5   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static decode
Nencn      enc     nandc   vss     vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: static decode
Nencp      enc     nandc   vdd     vdd  pmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: static decode

* switched loads
* Each load is a pmos gate behind an nmos switch, held at vdd by a pmos keeper
* while off, so no node floats at the operating point. Bit 2 and up are split
* over an odd and an even stage, so rising and falling edges see equal loads.
Nswb0      d2      code0   xb0     vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: bit 0 switch, which with its keeper and wire makes the whole step
Nkpb0      xb0     code0   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Nswb1      d2      code1   xb1     vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: bit 1 switch
Nkpb1      xb1     code1   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapb1     vdd     xb1     vdd     vdd  pmos_lvt l=20n nfin=9  asej=1.071e-14 adej=1.071e-14 psej=5.740e-07 pdej=5.740e-07 ; 9 fins: bit 1 load
Nswb2o     d1      code2   xb2o    vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: bit 2, odd half switch
Nkpb2o     xb2o    code2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapb2o    vdd     xb2o    vdd     vdd  pmos_lvt l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 ; 8 fins: bit 2, odd half load
Nswb2e     d2      code2   xb2e    vss  nmos_lvt l=20n nfin=2  asej=2.380e-15 adej=2.380e-15 psej=1.960e-07 pdej=1.960e-07 ; 2 fins: bit 2, even half switch
Nkpb2e     xb2e    code2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapb2e    vdd     xb2e    vdd     vdd  pmos_lvt l=20n nfin=8  asej=9.520e-15 adej=9.520e-15 psej=5.200e-07 pdej=5.200e-07 ; 8 fins: bit 2, even half load
Nswb3o     d1      code3   xb3o    vss  nmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: bit 3, odd half switch
Nkpb3o     xb3o    code3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapb3o    vdd     xb3o    vdd     vdd  pmos_lvt l=20n nfin=23 asej=2.737e-14 adej=2.737e-14 psej=1.330e-06 pdej=1.330e-06 ; 23 fins: bit 3, odd half load, a little over twice bit 2 so the step at code 8 stays positive at slow
Nswb3e     d2      code3   xb3e    vss  nmos_lvt l=20n nfin=3  asej=3.570e-15 adej=3.570e-15 psej=2.500e-07 pdej=2.500e-07 ; 3 fins: bit 3, even half switch
Nkpb3e     xb3e    code3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapb3e    vdd     xb3e    vdd     vdd  pmos_lvt l=20n nfin=23 asej=2.737e-14 adej=2.737e-14 psej=1.330e-06 pdej=1.330e-06 ; 23 fins: bit 3, even half load
Nswuao     d1      ena     xuao    vss  nmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: unary segment a, odd half switch
Nkpuao     xuao    ena     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapuao    vdd     xuao    vdd     vdd  pmos_lvt l=20n nfin=52 asej=6.188e-14 adej=6.188e-14 psej=2.896e-06 pdej=2.896e-06 ; 52 fins: unary segment a, odd half load, sized so the step at code 16 stays near the binary step at slow
Nswuae     d2      ena     xuae    vss  nmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: unary segment a, even half switch
Nkpuae     xuae    ena     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapuae    vdd     xuae    vdd     vdd  pmos_lvt l=20n nfin=52 asej=6.188e-14 adej=6.188e-14 psej=2.896e-06 pdej=2.896e-06 ; 52 fins: unary segment a, even half load
Nswubo     d3      code5   xubo    vss  nmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: unary segment b, odd half switch
Nkpubo     xubo    code5   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapubo    vdd     xubo    vdd     vdd  pmos_lvt l=20n nfin=35 asej=4.165e-14 adej=4.165e-14 psej=1.978e-06 pdej=1.978e-06 ; 35 fins: unary segment b, odd half load, lighter than a because d3 and d4 see more delay per fin
Nswube     d4      code5   xube    vss  nmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: unary segment b, even half switch
Nkpube     xube    code5   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapube    vdd     xube    vdd     vdd  pmos_lvt l=20n nfin=35 asej=4.165e-14 adej=4.165e-14 psej=1.978e-06 pdej=1.978e-06 ; 35 fins: unary segment b, even half load
Nswuco     d3      enc     xuco    vss  nmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: unary segment c, odd half switch
Nkpuco     xuco    enc     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapuco    vdd     xuco    vdd     vdd  pmos_lvt l=20n nfin=44 asej=5.236e-14 adej=5.236e-14 psej=2.464e-06 pdej=2.464e-06 ; 44 fins: unary segment c, odd half load, sized so the step at code 48 stays near the binary step at slow
Nswuce     d4      enc     xuce    vss  nmos_lvt l=20n nfin=6  asej=7.140e-15 adej=7.140e-15 psej=4.120e-07 pdej=4.120e-07 ; 6 fins: unary segment c, even half switch
Nkpuce     xuce    enc     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 ; 1 fin: keeper
Ncapuce    vdd     xuce    vdd     vdd  pmos_lvt l=20n nfin=44 asej=5.236e-14 adej=5.236e-14 psej=2.464e-06 pdej=2.464e-06 ; 44 fins: unary segment c, even half load

* wire load
Cw_in        in      vss {cwire}
Cw_vctrl     vctrl   vss {cwire}
Cw_code0     code0   vss {cwire}
Cw_code1     code1   vss {cwire}
Cw_code2     code2   vss {cwire}
Cw_code3     code3   vss {cwire}
Cw_code4     code4   vss {cwire}
Cw_code5     code5   vss {cwire}
Cw_out       out     vss {cwire}
Cw_vbp       vbp     vss {cwire}
Cw_vn1       vn1     vss {cwire}
Cw_vp1       vp1     vss {cwire}
Cw_d1        d1      vss {cwire}
Cw_vn2       vn2     vss {cwire}
Cw_vp2       vp2     vss {cwire}
Cw_d2        d2      vss {cwire}
Cw_vn3       vn3     vss {cwire}
Cw_vp3       vp3     vss {cwire}
Cw_d3        d3      vss {cwire}
Cw_vn4       vn4     vss {cwire}
Cw_vp4       vp4     vss {cwire}
Cw_d4        d4      vss {cwire}
Cw_ob        ob      vss {cwire}
Cw_nora      nora    vss {cwire}
Cw_ya        ya      vss {cwire}
Cw_ena       ena     vss {cwire}
Cw_nandc     nandc   vss {cwire}
Cw_yc        yc      vss {cwire}
Cw_enc       enc     vss {cwire}
Cw_xb0       xb0     vss {cwire}
Cw_xb1       xb1     vss {cwire}
Cw_xb2o      xb2o    vss {cwire}
Cw_xb2e      xb2e    vss {cwire}
Cw_xb3o      xb3o    vss {cwire}
Cw_xb3e      xb3e    vss {cwire}
Cw_xuao      xuao    vss {cwire}
Cw_xuae      xuae    vss {cwire}
Cw_xubo      xubo    vss {cwire}
Cw_xube      xube    vss {cwire}
Cw_xuco      xuco    vss {cwire}
Cw_xuce      xuce    vss {cwire}
.ends
