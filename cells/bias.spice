* ------------------------------------------------------------------------------
* bias.spice : reference mirrors, trim DACs and common-mode reference
* ------------------------------------------------------------------------------

.subckt bias iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3 ibc vcm vdd vss

* reference, low-voltage cascode
XMNR zr iref vss vss sky130_fd_pr__nfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Iref
XMCR iref vcas zr vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sinks from the reference
XMNF zf iref vss vss sky130_fd_pr__nfet_01v8 W=6.9 L=20 ad=2.001 as=2.001 pd=14.38 ps=14.38 $ f base
XMCF pf vcas zf vss sky130_fd_pr__nfet_01v8 W=27.6 L=2 ad=8.004 as=8.004 pd=55.78 ps=55.78
XMNC zc iref vss vss sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half Iref
XMCC pr vcas zc vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNU_0 xmnu_1 iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.02 Iref
XMNU_1 xmnu_2 iref xmnu_1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU_2 xmnu_3 iref xmnu_2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU_3 xmnu_4 iref xmnu_3 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU_4 zu iref xmnu_4 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCU pu vcas zu vss sky130_fd_pr__nfet_01v8 W=0.5 L=1.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* f DAC and If diode
XDACF pu_out dacf f0 f1 f2 f3 f4 vdd vss trim_dac
XMCDF pf vcas dacf vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPF_0 xmpf_1 pf vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ If diode
XMPF_1 xmpf_2 pf xmpf_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF_2 xmpf_3 pf xmpf_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF_3 pf pf xmpf_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF1_0 xmpf1_1 pf vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF1_1 xmpf1_2 pf xmpf1_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF1_2 xmpf1_3 pf xmpf1_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF1_3 ibf1 pf xmpf1_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF2_0 xmpf2_1 pf vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF2_1 xmpf2_2 pf xmpf2_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF2_2 xmpf2_3 pf xmpf2_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF2_3 ibf2 pf xmpf2_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF3_0 xmpf3_1 pf vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF3_1 xmpf3_2 pf xmpf3_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF3_2 xmpf3_3 pf xmpf3_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF3_3 ibf3 pf xmpf3_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFN_0 xmpfn_1 pf vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ If/2
XMPFN_1 xmpfn_2 pf xmpfn_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFN_2 xmpfn_3 pf xmpfn_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFN_3 xmpfn_4 pf xmpfn_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFN_4 xmpfn_5 pf xmpfn_4 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFN_5 xmpfn_6 pf xmpfn_5 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFN_6 xmpfn_7 pf xmpfn_6 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPFN_7 nf pf xmpfn_7 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* If reference
XMNG0 zg0 nf vss vss sky130_fd_pr__nfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ If/2
XMCG0 nf vcas zg0 vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNG zg nf vss vss sky130_fd_pr__nfet_01v8 W=18.44 L=20 ad=5.348 as=5.348 pd=37.46 ps=37.46 $ g base
XMCG pg vcas zg vss sky130_fd_pr__nfet_01v8 W=73.76 L=2 ad=21.39 as=21.39 pd=148.1 ps=148.1
XMNV_0 xmnv_1 nf vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.005 If
XMNV_1 xmnv_2 nf xmnv_1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV_2 xmnv_3 nf xmnv_2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV_3 xmnv_4 nf xmnv_3 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV_4 xmnv_5 nf xmnv_4 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV_5 xmnv_6 nf xmnv_5 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV_6 xmnv_7 nf xmnv_6 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV_7 xmnv_8 nf xmnv_7 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV_8 xmnv_9 nf xmnv_8 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV_9 zv nf xmnv_9 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCV pv vcas zv vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* g DAC and Ig diode
XDACG pv_out dacg g0 g1 g2 g3 g4 vdd vss trim_dac
XMCDG pg vcas dacg vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPG_0 xmpg_1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ig diode
XMPG_1 xmpg_2 pg xmpg_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG_2 xmpg_3 pg xmpg_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG_3 pg pg xmpg_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG1_0 xmpg1_1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG1_1 xmpg1_2 pg xmpg1_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG1_2 xmpg1_3 pg xmpg1_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG1_3 ibg1 pg xmpg1_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2_0 xmpg2_1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2_1 xmpg2_2 pg xmpg2_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2_2 xmpg2_3 pg xmpg2_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2_3 ibg2 pg xmpg2_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG3_0 xmpg3_1 pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG3_1 xmpg3_2 pg xmpg3_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG3_2 xmpg3_3 pg xmpg3_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG3_3 ibg3 pg xmpg3_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator and small currents
XMPR_0 xmpr_1 pr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Iref/2
XMPR_1 xmpr_2 pr xmpr_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR_2 xmpr_3 pr xmpr_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR_3 pr pr xmpr_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC_0 xmpc_1 pr vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Iref
XMPC_1 xmpc_2 pr xmpc_1 vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC_2 xmpc_3 pr xmpc_2 vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC_3 ibc pr xmpc_3 vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU_0 xmpu_1 pu vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.02 Iref
XMPU_1 pu pu xmpu_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU1_0 xmpu1_1 pu vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU1_1 pu_out pu xmpu1_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU2_0 xmpu2_1 pu vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU2_1 vcm pu xmpu2_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU3_0 xmpu3_1 pu vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU3_1 vcas pu xmpu3_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV_0 xmpv_1 pv vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.005 If
XMPV_1 pv pv xmpv_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV1_0 xmpv1_1 pv vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV1_1 pv_out pv xmpv1_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm and vcas
XMVCM vss vss vcm vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ vcm
XMVC_0 xmvc_1 vcas vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcas
XMVC_1 xmvc_2 vcas xmvc_1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_2 xmvc_3 vcas xmvc_2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_3 xmvc_4 vcas xmvc_3 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_4 xmvc_5 vcas xmvc_4 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_5 xmvc_6 vcas xmvc_5 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_6 xmvc_7 vcas xmvc_6 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_7 xmvc_8 vcas xmvc_7 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_8 xmvc_9 vcas xmvc_8 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_9 xmvc_10 vcas xmvc_9 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_10 xmvc_11 vcas xmvc_10 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_11 xmvc_12 vcas xmvc_11 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_12 xmvc_13 vcas xmvc_12 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_13 xmvc_14 vcas xmvc_13 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_14 xmvc_15 vcas xmvc_14 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_15 xmvc_16 vcas xmvc_15 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_16 xmvc_17 vcas xmvc_16 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_17 xmvc_18 vcas xmvc_17 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_18 xmvc_19 vcas xmvc_18 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC_19 vcas vcas xmvc_19 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw_zr zr vss 3f
Cw_zf zf vss 3f
Cw_zc zc vss 3f
Cw_xmnu_1 xmnu_1 vss 3f
Cw_xmnu_2 xmnu_2 vss 3f
Cw_xmnu_3 xmnu_3 vss 3f
Cw_xmnu_4 xmnu_4 vss 3f
Cw_zu zu vss 3f
Cw_dacf dacf vss 3f
Cw_pu_out pu_out vss 3f
Cw_xmpf_1 xmpf_1 vss 3f
Cw_xmpf_2 xmpf_2 vss 3f
Cw_xmpf_3 xmpf_3 vss 3f
Cw_xmpf1_1 xmpf1_1 vss 3f
Cw_xmpf1_2 xmpf1_2 vss 3f
Cw_xmpf1_3 xmpf1_3 vss 3f
Cw_xmpf2_1 xmpf2_1 vss 3f
Cw_xmpf2_2 xmpf2_2 vss 3f
Cw_xmpf2_3 xmpf2_3 vss 3f
Cw_xmpf3_1 xmpf3_1 vss 3f
Cw_xmpf3_2 xmpf3_2 vss 3f
Cw_xmpf3_3 xmpf3_3 vss 3f
Cw_xmpfn_1 xmpfn_1 vss 3f
Cw_xmpfn_2 xmpfn_2 vss 3f
Cw_xmpfn_3 xmpfn_3 vss 3f
Cw_xmpfn_4 xmpfn_4 vss 3f
Cw_xmpfn_5 xmpfn_5 vss 3f
Cw_xmpfn_6 xmpfn_6 vss 3f
Cw_xmpfn_7 xmpfn_7 vss 3f
Cw_zg0 zg0 vss 3f
Cw_zg zg vss 3f
Cw_xmnv_1 xmnv_1 vss 3f
Cw_xmnv_2 xmnv_2 vss 3f
Cw_xmnv_3 xmnv_3 vss 3f
Cw_xmnv_4 xmnv_4 vss 3f
Cw_xmnv_5 xmnv_5 vss 3f
Cw_xmnv_6 xmnv_6 vss 3f
Cw_xmnv_7 xmnv_7 vss 3f
Cw_xmnv_8 xmnv_8 vss 3f
Cw_xmnv_9 xmnv_9 vss 3f
Cw_zv zv vss 3f
Cw_dacg dacg vss 3f
Cw_pv_out pv_out vss 3f
Cw_xmpg_1 xmpg_1 vss 3f
Cw_xmpg_2 xmpg_2 vss 3f
Cw_xmpg_3 xmpg_3 vss 3f
Cw_xmpg1_1 xmpg1_1 vss 3f
Cw_xmpg1_2 xmpg1_2 vss 3f
Cw_xmpg1_3 xmpg1_3 vss 3f
Cw_xmpg2_1 xmpg2_1 vss 3f
Cw_xmpg2_2 xmpg2_2 vss 3f
Cw_xmpg2_3 xmpg2_3 vss 3f
Cw_xmpg3_1 xmpg3_1 vss 3f
Cw_xmpg3_2 xmpg3_2 vss 3f
Cw_xmpg3_3 xmpg3_3 vss 3f
Cw_xmpr_1 xmpr_1 vss 3f
Cw_xmpr_2 xmpr_2 vss 3f
Cw_xmpr_3 xmpr_3 vss 3f
Cw_xmpc_1 xmpc_1 vss 3f
Cw_xmpc_2 xmpc_2 vss 3f
Cw_xmpc_3 xmpc_3 vss 3f
Cw_xmpu_1 xmpu_1 vss 3f
Cw_xmpu1_1 xmpu1_1 vss 3f
Cw_xmpu2_1 xmpu2_1 vss 3f
Cw_xmpu3_1 xmpu3_1 vss 3f
Cw_xmpv_1 xmpv_1 vss 3f
Cw_xmpv1_1 xmpv1_1 vss 3f
Cw_xmvc_1 xmvc_1 vss 3f
Cw_xmvc_2 xmvc_2 vss 3f
Cw_xmvc_3 xmvc_3 vss 3f
Cw_xmvc_4 xmvc_4 vss 3f
Cw_xmvc_5 xmvc_5 vss 3f
Cw_xmvc_6 xmvc_6 vss 3f
Cw_xmvc_7 xmvc_7 vss 3f
Cw_xmvc_8 xmvc_8 vss 3f
Cw_xmvc_9 xmvc_9 vss 3f
Cw_xmvc_10 xmvc_10 vss 3f
Cw_xmvc_11 xmvc_11 vss 3f
Cw_xmvc_12 xmvc_12 vss 3f
Cw_xmvc_13 xmvc_13 vss 3f
Cw_xmvc_14 xmvc_14 vss 3f
Cw_xmvc_15 xmvc_15 vss 3f
Cw_xmvc_16 xmvc_16 vss 3f
Cw_xmvc_17 xmvc_17 vss 3f
Cw_xmvc_18 xmvc_18 vss 3f
Cw_xmvc_19 xmvc_19 vss 3f
Cw_pf pf vss 3f
Cw_pg pg vss 3f
Cw_pr pr vss 3f
Cw_pu pu vss 3f
Cw_pv pv vss 3f
Cw_nf nf vss 3f
Cw_vcas vcas vss 3f

.ends bias
