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
* Every weight is built from one cell: a switch from the stage node to the
* cell's own x node, a keeper holding x at vdd while off, a gate cap on x and
* one cwire of x wiring. A weight of k cells on a stage is written as the unit
* devices with m=k and the junction of one unit, which matches k separate cells.
* Bit 2 and up put equal cells on all four stages, so every carry into them adds
* exactly one cell on d3 at any vctrl. The carry into bit 1 trades the d2 cell
* for one on d1 and one on d4, which stays positive while d1 and d4 together
* outweigh d2.

* bit 0, 1 cell on d2
Nswb0d2    d2      code0   xb0d2   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; 1 fin: unit switch, the smallest, since every off switch adds to the code 0 delay
Nkpb0d2    xb0d2   code0   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; 1 fin: unit keeper, holds x against the off switch
Ncapb0d2   vdd     xb0d2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; 1 fin: unit cap, the switch channel and x wire already make most of the step

* bit 1, 1 cell on d1 and d4
Nswb1d1    d1      code1   xb1d1   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit switch, 1 cell
Nkpb1d1    xb1d1   code1   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit keeper
Ncapb1d1   vdd     xb1d1   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit cap
Nswb1d4    d4      code1   xb1d4   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit switch, 1 cell
Nkpb1d4    xb1d4   code1   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit keeper
Ncapb1d4   vdd     xb1d4   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit cap

* bit 2, 1 cell on each stage
Nswb2d1    d1      code2   xb2d1   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit switch, 1 cell
Nkpb2d1    xb2d1   code2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit keeper
Ncapb2d1   vdd     xb2d1   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit cap
Nswb2d2    d2      code2   xb2d2   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit switch, 1 cell
Nkpb2d2    xb2d2   code2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit keeper
Ncapb2d2   vdd     xb2d2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit cap
Nswb2d3    d3      code2   xb2d3   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit switch, 1 cell
Nkpb2d3    xb2d3   code2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit keeper
Ncapb2d3   vdd     xb2d3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit cap
Nswb2d4    d4      code2   xb2d4   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit switch, 1 cell
Nkpb2d4    xb2d4   code2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit keeper
Ncapb2d4   vdd     xb2d4   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07     ; unit cap

* bit 3, 2 cells on each stage
Nswb3d1    d1      code3   xb3d1   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit switch, 2 cells
Nkpb3d1    xb3d1   code3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit keeper
Ncapb3d1   vdd     xb3d1   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit cap
Nswb3d2    d2      code3   xb3d2   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit switch, 2 cells
Nkpb3d2    xb3d2   code3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit keeper
Ncapb3d2   vdd     xb3d2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit cap
Nswb3d3    d3      code3   xb3d3   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit switch, 2 cells
Nkpb3d3    xb3d3   code3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit keeper
Ncapb3d3   vdd     xb3d3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit cap
Nswb3d4    d4      code3   xb3d4   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit switch, 2 cells
Nkpb3d4    xb3d4   code3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit keeper
Ncapb3d4   vdd     xb3d4   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=2 ; unit cap

* unary segment a, 4 cells on each stage
Nswuad1    d1      ena     xuad1   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpuad1    xuad1   ena     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapuad1   vdd     xuad1   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap
Nswuad2    d2      ena     xuad2   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpuad2    xuad2   ena     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapuad2   vdd     xuad2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap
Nswuad3    d3      ena     xuad3   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpuad3    xuad3   ena     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapuad3   vdd     xuad3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap
Nswuad4    d4      ena     xuad4   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpuad4    xuad4   ena     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapuad4   vdd     xuad4   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap

* unary segment b, 4 cells on each stage
Nswubd1    d1      code5   xubd1   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpubd1    xubd1   code5   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapubd1   vdd     xubd1   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap
Nswubd2    d2      code5   xubd2   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpubd2    xubd2   code5   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapubd2   vdd     xubd2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap
Nswubd3    d3      code5   xubd3   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpubd3    xubd3   code5   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapubd3   vdd     xubd3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap
Nswubd4    d4      code5   xubd4   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpubd4    xubd4   code5   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapubd4   vdd     xubd4   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap

* unary segment c, 4 cells on each stage
Nswucd1    d1      enc     xucd1   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpucd1    xucd1   enc     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapucd1   vdd     xucd1   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap
Nswucd2    d2      enc     xucd2   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpucd2    xucd2   enc     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapucd2   vdd     xucd2   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap
Nswucd3    d3      enc     xucd3   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpucd3    xucd3   enc     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapucd3   vdd     xucd3   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap
Nswucd4    d4      enc     xucd4   vss  nmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit switch, 4 cells
Nkpucd4    xucd4   enc     vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit keeper
Ncapucd4   vdd     xucd4   vdd     vdd  pmos_lvt l=20n nfin=1  asej=1.190e-15 adej=1.190e-15 psej=1.420e-07 pdej=1.420e-07 m=4 ; unit cap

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
Cw_xb0d2     xb0d2   vss {cwire}
Cw_xb1d1     xb1d1   vss {cwire}
Cw_xb1d4     xb1d4   vss {cwire}
Cw_xb2d1     xb2d1   vss {cwire}
Cw_xb2d2     xb2d2   vss {cwire}
Cw_xb2d3     xb2d3   vss {cwire}
Cw_xb2d4     xb2d4   vss {cwire}
Cw_xb3d1     xb3d1   vss {2*cwire}
Cw_xb3d2     xb3d2   vss {2*cwire}
Cw_xb3d3     xb3d3   vss {2*cwire}
Cw_xb3d4     xb3d4   vss {2*cwire}
Cw_xuad1     xuad1   vss {4*cwire}
Cw_xuad2     xuad2   vss {4*cwire}
Cw_xuad3     xuad3   vss {4*cwire}
Cw_xuad4     xuad4   vss {4*cwire}
Cw_xubd1     xubd1   vss {4*cwire}
Cw_xubd2     xubd2   vss {4*cwire}
Cw_xubd3     xubd3   vss {4*cwire}
Cw_xubd4     xubd4   vss {4*cwire}
Cw_xucd1     xucd1   vss {4*cwire}
Cw_xucd2     xucd2   vss {4*cwire}
Cw_xucd3     xucd3   vss {4*cwire}
Cw_xucd4     xucd4   vss {4*cwire}
.ends
