* ------------------------------------------------------------------------------
* gm_servo.spice : ota_fb tail servo against a gate-driven replica
* ------------------------------------------------------------------------------

.subckt gm_servo iin iout vcm vdd vss

* If/2 reference and its units
XMR        iin       iin       vss       vss  sky130_fd_pr__nfet_01v8 W=1.8   L=20  ad=0.522  as=0.522  pd=4.18   ps=4.18 $ XMG of the section, at half its current density
XMRT_0     mrt_1     iin       vss       vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94 $ about 0.85 nA into pt
XMRT_1     pt        iin       mrt_1     vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMRF_0     mrf_1     iin       vss       vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94 $ about 0.2 nA, follower sink
XMRF_1     mrf_2     iin       mrf_1     vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMRF_2     mrf_3     iin       mrf_2     vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMRF_3     mrf_4     iin       mrf_3     vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMRF_4     mrf_5     iin       mrf_4     vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMRF_5     mrf_6     iin       mrf_5     vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMRF_6     mrf_7     iin       mrf_6     vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMRF_7     vref      iin       mrf_7     vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMPT_0     mpt_1     pt        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ PMOS bias master
XMPT_1     mpt_2     pt        mpt_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPT_2     mpt_3     pt        mpt_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPT_3     pt        pt        mpt_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

* NMOS replica of OTA1, two tail units a side as in OTA1
XMTA1      sa        iin       vss       vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94 $ OTA1 tail unit
XMTA2      sa        iin       vss       vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMTB1      sb        iin       vss       vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMTB2      sb        iin       vss       vss  sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94   ps=1.94
XMNA       a         dv_13     sa        vss  sky130_fd_pr__nfet_01v8 W=40    L=8   ad=11.6   as=11.6   pd=80.58  ps=80.58 $ OTA1 pair at four times the area, W/L 5
XMNB       b         dv_2      sb        vss  sky130_fd_pr__nfet_01v8 W=40    L=8   ad=11.6   as=11.6   pd=80.58  ps=80.58
XMDA       sa        dv_13     sb        vss  sky130_fd_pr__nfet_01v8 W=22.8  L=8   ad=6.612  as=6.612  pd=46.18  ps=46.18 $ W/L 2.85, k = 1.75 as in OTA1
XMDB       sa        dv_2      sb        vss  sky130_fd_pr__nfet_01v8 W=22.8  L=8   ad=6.612  as=6.612  pd=46.18  ps=46.18

* well-driven replica of the ota_fb pair, tails as in ota_fb
XMWA       spw       pbr       vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ ota_fb tail unit
XMWB       snw       pbr       vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPA       a         vss       spw       vcm  sky130_fd_pr__pfet_01v8 W=64    L=16  ad=18.56  as=18.56  pd=128.58 ps=128.58 $ ota_fb pair at 16 times the area, W/L 4
XMPB       b         vss       snw       dv_18 sky130_fd_pr__pfet_01v8 W=64    L=16  ad=18.56  as=18.56  pd=128.58 ps=128.58
XMQA       spw       vss       snw       vcm  sky130_fd_pr__pfet_01v8 W=25.6  L=16  ad=7.424  as=7.424  pd=51.78  ps=51.78 $ W/L 1.6, k = 2.5 as in ota_fb
XMQB       spw       vss       snw       dv_18 sky130_fd_pr__pfet_01v8 W=25.6  L=16  ad=7.424  as=7.424  pd=51.78  ps=51.78

* replica inputs from one weak-inversion divider on vcm
XMK0       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ top block, 18 units in parallel
XMK1       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK2       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK3       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK4       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK5       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK6       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK7       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK8       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK9       g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK10      g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK11      g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK12      g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK13      g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK14      g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK15      g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK16      g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMK17      g         g         dv_18     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_0      dv_1      g         vcm       vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ chain, 18 units in series
XMS_1      dv_2      g         dv_1      vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_2      dv_3      g         dv_2      vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_3      dv_4      g         dv_3      vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_4      dv_5      g         dv_4      vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_5      dv_6      g         dv_5      vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_6      dv_7      g         dv_6      vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_7      dv_8      g         dv_7      vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_8      dv_9      g         dv_8      vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_9      dv_10     g         dv_9      vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_10     dv_11     g         dv_10     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_11     dv_12     g         dv_11     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_12     dv_13     g         dv_12     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_13     dv_14     g         dv_13     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_14     dv_15     g         dv_14     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_15     dv_16     g         dv_15     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_16     dv_17     g         dv_16     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMS_17     dv_18     g         dv_17     vss  sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58
XMPS_0     mps_1     pt        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ divider current, about 0.4 nA
XMPS_1     mps_2     pt        mps_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPS_2     mps_3     pt        mps_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPS_3     mps_4     pt        mps_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPS_4     mps_5     pt        mps_4     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPS_5     mps_6     pt        mps_5     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPS_6     mps_7     pt        mps_6     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPS_7     g         pt        mps_7     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

* common mode of a and b
XMLA1_0    mla1_1    vctn      vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ two sink units a side
XMLA1_1    a         vctn      mla1_1    vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLA2_0    mla2_1    vctn      vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLA2_1    a         vctn      mla2_1    vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLB1_0    mlb1_1    vctn      vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLB1_1    b         vctn      mlb1_1    vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLB2_0    mlb2_1    vctn      vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLB2_1    b         vctn      mlb2_1    vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLC_0     mlc_1     vctn      vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ sink master
XMLC_1     vctn      vctn      mlc_1     vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMCTA_0    mcta_1    pt        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ detector tail, 0.85 nA
XMCTA_1    mcta_2    pt        mcta_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCTA_2    mcta_3    pt        mcta_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCTA_3    ca        pt        mcta_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCTB_0    mctb_1    pt        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCTB_1    mctb_2    pt        mctb_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCTB_2    mctb_3    pt        mctb_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCTB_3    cb        pt        mctb_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMCA1      vss       a         ca        vdd  sky130_fd_pr__pfet_01v8 W=8     L=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMCA2      vctn      vref      ca        vdd  sky130_fd_pr__pfet_01v8 W=8     L=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMCB1      vss       b         cb        vdd  sky130_fd_pr__pfet_01v8 W=8     L=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMCB2      vctn      vref      cb        vdd  sky130_fd_pr__pfet_01v8 W=8     L=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMFV       vdd       vcm       vref      vss  sky130_fd_pr__nfet_01v8 W=40    L=2   ad=11.6   as=11.6   pd=80.58  ps=80.58 $ vref about 0.1 V above the NMOS replica sources

* error amplifier
XMET1_0    met1_1    pt        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ tail, two stacks
XMET1_1    met1_2    pt        met1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMET1_2    met1_3    pt        met1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMET1_3    ce        pt        met1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMET2_0    met2_1    pt        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMET2_1    met2_2    pt        met2_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMET2_2    met2_3    pt        met2_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMET2_3    ce        pt        met2_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMEA       nd        a         ce        vdd  sky130_fd_pr__pfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ servo current into the chain
XMEB       vss       b         ce        vdd  sky130_fd_pr__pfet_01v8 W=10    L=4   ad=2.9    as=2.9    pd=20.58  ps=20.58

* copy chain to the replica tails, as in the sections
XMD0_0     md0_1     nd        vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ diode unit
XMD0_1     nd        nd        md0_1     vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC1_0     mc1_1     nd        vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ five copy units
XMC1_1     pbr       nd        mc1_1     vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC2_0     mc2_1     nd        vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC2_1     pbr       nd        mc2_1     vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC3_0     mc3_1     nd        vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC3_1     pbr       nd        mc3_1     vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC4_0     mc4_1     nd        vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC4_1     pbr       nd        mc4_1     vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC5_0     mc5_1     nd        vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC5_1     pbr       nd        mc5_1     vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMO_0      mo_1      nd        vss       vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ one unit to the ibw master
XMO_1      iout      nd        mo_1      vss  sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMM        pbr       pbr       vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ PMOS master, 1:1 with the tails

* integrator
XCAB a b sky130_fd_pr__cap_mim_m3_1 W=45 L=45 $ 4 pF

* wire loads
Cw_a      a      vss 10f
Cw_b      b      vss 10f
Cw_sa     sa     vss 3f
Cw_sb     sb     vss 3f
Cw_spw    spw    vss 3f
Cw_snw    snw    vss 3f
Cw_vctn   vctn   vss 5f
Cw_ca     ca     vss 2f
Cw_cb     cb     vss 2f
Cw_ce     ce     vss 2f
Cw_vref   vref   vss 3f
Cw_pt     pt     vss 5f
Cw_nd     nd     vss 5f
Cw_pbr    pbr    vss 5f
Cw_g      g      vss 3f
Cw_dv_18  dv_18  vss 5f
Cw_dv_13  dv_13  vss 5f
Cw_dv_2   dv_2   vss 5f
Cw_iin    iin    vss 5f

.ends gm_servo
