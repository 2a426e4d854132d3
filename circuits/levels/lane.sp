* ---------------------------------------------------------------------------
* lane.sp  one data lane and the clock lane over the package
* ---------------------------------------------------------------------------

.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rstb ckw oe
+ agg_da_in agg_da_out agg_db_in agg_db_out agg_ca_in agg_ca_out agg_cb_in agg_cb_out
+ iref rstb_dll rstb_rx
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6
+ trimm_0 trimm_1 trimm_2 trimm_3 trimm_4 trimm_5 trimm_6
+ rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5
+ dsk0 dsk1 dsk2 dsk3 dsk4 dsk5
+ mdsk0 mdsk1 mdsk2 mdsk3 mdsk4 mdsk5
+ psel0 psel1 psel2 dac0 dac1 dac2 dac3 dac4 dac5 dac6 msel
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 m0 m1 ckw_rx vctrl
+ vddtx vddrx vddtx_dist vddtx_clk vddrx_clk vss

* TX phases and word clock from the clock input to the far lane
Xtxd    ck0 ck90 ck180 ck270 ckw nck0 nck90 nck180 nck270 nckw
+ fck0 fck90 fck180 fck270 fckw vddtx_dist vss tx_dist

* data lane, the far lane of both distributions
Xtx     d0 d1 d2 d3 d4 d5 d6 d7 fck0 fck90 fck180 fck270 fckw oe pad_dtx vddtx vss lane_tx
Xchd    agg_da_in agg_da_out pad_dtx pad_drx agg_db_in agg_db_out vddrx vss pkg_channel
Xrx     pad_drx ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl_lane ckw_rx
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6
+ trimm_0 trimm_1 trimm_2 trimm_3 trimm_4 trimm_5 trimm_6
+ rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5
+ dsk0 dsk1 dsk2 dsk3 dsk4 dsk5
+ mdsk0 mdsk1 mdsk2 mdsk3 mdsk4 mdsk5
+ psel0 psel1 psel2 dac0 dac1 dac2 dac3 dac4 dac5 dac6 msel
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 m0 m1 vddrx vss lane_rx

* clock lane at the clock input, its driver always enabled
Xclk    ck0 rstb ckw vddtx_clk pad_ctx pad_crx iref rstb_dll rstb_rx
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl vctrl_lane ckw_rx vddtx_clk vddrx_clk vss clock_lane
Xchc    agg_ca_in agg_ca_out pad_ctx pad_crx agg_cb_in agg_cb_out vddrx_clk vss pkg_channel

* level nets
Cpad_dtx    pad_dtx    vss {cwire}
Cpad_drx    pad_drx    vss {cwire}
Cpad_ctx    pad_ctx    vss {cwire}
Cpad_crx    pad_crx    vss {cwire}
Cvctrl_lane vctrl_lane vss {cwire}
Cph0        ph0        vss {cwire}
Cph1        ph1        vss {cwire}
Cph2        ph2        vss {cwire}
Cph3        ph3        vss {cwire}
Cph4        ph4        vss {cwire}
Cph5        ph5        vss {cwire}
Cph6        ph6        vss {cwire}
Cph7        ph7        vss {cwire}
Cckw        ckw        vss {cwire}
Cfck0       fck0       vss {cwire}
Cfck90      fck90      vss {cwire}
Cfck180     fck180     vss {cwire}
Cfck270     fck270     vss {cwire}
Cfckw       fckw       vss {cwire}

.ends lane
