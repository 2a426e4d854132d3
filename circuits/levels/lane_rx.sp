* ---------------------------------------------------------------------------
* lane_rx.sp  data lane receiver, pad to word output
* ---------------------------------------------------------------------------

.subckt lane_rx pad ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl ckw_rx
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6
+ trimm_0 trimm_1 trimm_2 trimm_3 trimm_4 trimm_5 trimm_6
+ rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5
+ dsk0 dsk1 dsk2 dsk3 dsk4 dsk5
+ mdsk0 mdsk1 mdsk2 mdsk3 mdsk4 mdsk5
+ psel0 psel1 psel2 dac0 dac1 dac2 dac3 dac4 dac5 dac6 msel
+ d0 d1 d2 d3 d4 d5 d6 d7 m0 m1 vdd vss

* front end
Xterm   pad vdd vss rx_term
Xpad    pad vdd vss pad_esd
Xamp    pad amp vdd vss rx_amp
Xref    rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 ref vdd vss rx_refgen

* deskewed data phases
Xdsk0   ph0 vctrl dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dk0 vdd vss deskew
Xdsk1   ph2 vctrl dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dk1 vdd vss deskew
Xdsk2   ph4 vctrl dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dk2 vdd vss deskew
Xdsk3   ph6 vctrl dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dk3 vdd vss deskew

* data slicers, wired so that q = 1 for a high pad
Xslc0   ref amp dk0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 q0 qb0 vdd vss rx_slicer
Xslc1   ref amp dk1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 q1 qb1 vdd vss rx_slicer
Xslc2   ref amp dk2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 q2 qb2 vdd vss rx_slicer
Xslc3   ref amp dk3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 q3 qb3 vdd vss rx_slicer

* deserialiser
Xdes14  q0 q1 q2 q3 dk0 dk1 dk2 dk3 w0 w1 w2 w3 vdd vss rx_deser1to4
Xdes48  w0 w1 w2 w3 ph0 ckw_rx d0 d1 d2 d3 d4 d5 d6 d7 vdd vss rx_deser4to8

* monitor
Xmux    amp pad msel mon vdd vss mon_inmux
Xdac    dac0 dac1 dac2 dac3 dac4 dac5 dac6 trimm_0 trimm_1 trimm_2 trimm_3 trimm_4 trimm_5 trimm_6 level vdd vss mon_dac
Xpsel   ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 psel0 psel1 psel2 mph vdd vss mon_phsel
Xmdsk   mph vctrl mdsk0 mdsk1 mdsk2 mdsk3 mdsk4 mdsk5 mck vdd vss deskew
Xmslc   mon level mck mq mqb vdd vss mon_slicer
Xret    mq ph0 m0 m1 vdd vss rx_monret

* level nets
Camp    amp    vss {cwire}
Cref    ref    vss {cwire}
Cmon    mon    vss {cwire}
Clevel  level  vss {cwire}
Cmph    mph    vss {cwire}
Cmck    mck    vss {cwire}
Cmq     mq     vss {cwire}
Cmqb    mqb    vss {cwire}
Cdk0    dk0    vss {cwire}
Cdk1    dk1    vss {cwire}
Cdk2    dk2    vss {cwire}
Cdk3    dk3    vss {cwire}
Cq0     q0     vss {cwire}
Cq1     q1     vss {cwire}
Cq2     q2     vss {cwire}
Cq3     q3     vss {cwire}
Cqb0    qb0    vss {cwire}
Cqb1    qb1    vss {cwire}
Cqb2    qb2    vss {cwire}
Cqb3    qb3    vss {cwire}
Cw0     w0     vss {cwire}
Cw1     w1     vss {cwire}
Cw2     w2     vss {cwire}
Cw3     w3     vss {cwire}

.ends lane_rx
