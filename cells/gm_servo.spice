* ------------------------------------------------------------------------------
* gm_servo.spice : ota_fb tail servo against a gate-driven replica
* ------------------------------------------------------------------------------

.subckt gm_servo iin iout iw vcm vdd vss

* If/2 reference, OTA1's diode and tail unit
XMR        iin       iin       vss       vss   sky130_fd_pr__nfet_01v8 W=1.8   L=20  ad=0.522 as=0.522 pd=4.18 ps=4.18 $ XMG of the section
XMRT_0     mrt_1     iin       vss       vss   sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ 0.8 nA into the start-up master
XMRT_1     pt        iin       mrt_1     vss   sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94 ps=1.94
XMTA       sa        iin       vss       vss   sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ one OTA1 tail unit a side
XMTB       sb        iin       vss       vss   sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94 ps=1.94
XMTE_0     mte_1     iin       vss       vss   sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ error amplifier tail, 0.8 nA
XMTE_1     ce        iin       mte_1     vss   sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94 ps=1.94
XMTC       cc        iin       vss       vss   sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ common-mode detector tail, 1.6 nA
XMTF       vref      iin       vss       vss   sky130_fd_pr__nfet_01v8 W=0.68  L=20  ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ follower current

* NMOS replica of OTA1
XMNA       a         dv_14     sa        vss   sky130_fd_pr__nfet_01v8 W=40    L=8   ad=11.6 as=11.6 pd=80.58 ps=80.58 $ OTA1 pair at four times the area, W/L 5
XMNB       b         dv_2      sb        vss   sky130_fd_pr__nfet_01v8 W=40    L=8   ad=11.6 as=11.6 pd=80.58 ps=80.58
XMDA       sa        dv_14     sb        vss   sky130_fd_pr__nfet_01v8 W=22.8  L=8   ad=6.612 as=6.612 pd=46.18 ps=46.18 $ W/L 2.85, k = 1.75 as in OTA1
XMDB       sa        dv_2      sb        vss   sky130_fd_pr__nfet_01v8 W=22.8  L=8   ad=6.612 as=6.612 pd=46.18 ps=46.18

* well-driven replica of the ota_fb pair
* Each tail is four stacks of four ota_fb tail units, the same W/L at 16
* times the area. A single unit gave 5.7 mV of input offset sigma, nearly
* all from the two tails, since only the source degeneration carries their
* difference and the replica's Gm is 3.5 per volt of its tail current.
XMWAA_0    mwaa_1    pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ota_fb tail, 4 x 4 units
XMWAA_1    mwaa_2    pbr       mwaa_1    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAA_2    mwaa_3    pbr       mwaa_2    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAA_3    spw       pbr       mwaa_3    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAB_0    mwab_1    pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAB_1    mwab_2    pbr       mwab_1    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAB_2    mwab_3    pbr       mwab_2    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAB_3    spw       pbr       mwab_3    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAC_0    mwac_1    pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAC_1    mwac_2    pbr       mwac_1    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAC_2    mwac_3    pbr       mwac_2    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAC_3    spw       pbr       mwac_3    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAD_0    mwad_1    pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAD_1    mwad_2    pbr       mwad_1    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAD_2    mwad_3    pbr       mwad_2    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWAD_3    spw       pbr       mwad_3    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBA_0    mwba_1    pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBA_1    mwba_2    pbr       mwba_1    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBA_2    mwba_3    pbr       mwba_2    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBA_3    snw       pbr       mwba_3    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBB_0    mwbb_1    pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBB_1    mwbb_2    pbr       mwbb_1    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBB_2    mwbb_3    pbr       mwbb_2    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBB_3    snw       pbr       mwbb_3    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBC_0    mwbc_1    pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBC_1    mwbc_2    pbr       mwbc_1    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBC_2    mwbc_3    pbr       mwbc_2    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBC_3    snw       pbr       mwbc_3    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBD_0    mwbd_1    pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBD_1    mwbd_2    pbr       mwbd_1    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBD_2    mwbd_3    pbr       mwbd_2    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBD_3    snw       pbr       mwbd_3    vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA       a         vss       spw       vcm   sky130_fd_pr__pfet_01v8 W=64    L=16  ad=18.56 as=18.56 pd=128.6 ps=128.6 $ ota_fb pair at 16 times the area, W/L 4
XMPB       b         vss       snw       dv_18 sky130_fd_pr__pfet_01v8 W=64    L=16  ad=18.56 as=18.56 pd=128.6 ps=128.6
XMQA       spw       vss       snw       vcm   sky130_fd_pr__pfet_01v8 W=25.6  L=16  ad=7.424 as=7.424 pd=51.78 ps=51.78 $ W/L 1.6, k = 2.5 as in ota_fb
XMQB       spw       vss       snw       dv_18 sky130_fd_pr__pfet_01v8 W=25.6  L=16  ad=7.424 as=7.424 pd=51.78 ps=51.78

* replica inputs, one weak-inversion divider above vcm
XMS0       dv_1      g         vcm       vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ chain, 18 units in series, isolated p-well on vcm
XMS1       dv_2      g         dv_1      vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2       dv_3      g         dv_2      vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3       dv_4      g         dv_3      vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4       dv_5      g         dv_4      vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5       dv_6      g         dv_5      vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6       dv_7      g         dv_6      vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7       dv_8      g         dv_7      vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS8       dv_9      g         dv_8      vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS9       dv_10     g         dv_9      vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS10      dv_11     g         dv_10     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS11      dv_12     g         dv_11     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS12      dv_13     g         dv_12     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS13      dv_14     g         dv_13     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS14      dv_15     g         dv_14     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS15      dv_16     g         dv_15     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS16      dv_17     g         dv_16     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS17      dv_18     g         dv_17     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK0       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 18 units in parallel
XMK1       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK4       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK5       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK6       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK7       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK8       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK9       g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK10      g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK11      g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK12      g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK13      g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK14      g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK15      g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK16      g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK17      g         g         dv_18     vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD_0     mpd_1     pt        vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider current
XMPD_1     g         pt        mpd_1     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58

* common mode of a and b
XMCA       pc        a         cc        vss   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ detector
XMCB       pc        b         cc        vss   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCR1      vdd       vref      cc        vss   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCR2      vdd       vref      cc        vss   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFV       vdd       dv_18     vref      vss   sky130_fd_pr__nfet_01v8 W=40    L=2   ad=11.6 as=11.6 pd=80.58 ps=80.58 $ at the NMOS replica density, vref about 0.15 V above sa
XMPC       pc        pc        vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector load
XMPCC      vctn      pc        vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy into the sink master
XMLC_0     mlc_1     vctn      vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink master
XMLC_1     vctn      vctn      mlc_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLA_0     mla_1     vctn      vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit a side
XMLA_1     a         vctn      mla_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB_0     mlb_1     vctn      vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB_1     b         vctn      mlb_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier
XMEA       vdd       a         ce        vss   sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9 as=2.9 pd=20.58 ps=20.58
XMEB       pe        b         ce        vss   sky130_fd_pr__nfet_01v8 W=10    L=4   ad=2.9 as=2.9 pd=20.58 ps=20.58 $ servo current into the chain
XMPE       pe        pe        vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPEC      nd        pe        vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
XMPT       pt        pt        vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up master
XMPL_0     mpl_1     pt        vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leak into the chain, 0.2 nA
XMPL_1     mpl_2     pt        mpl_1     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL_2     mpl_3     pt        mpl_2     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL_3     nd        pt        mpl_3     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU_0     mpu_1     pt        vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up of the detector
XMPU_1     mpu_2     pt        mpu_1     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU_2     mpu_3     pt        mpu_2     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU_3     su        pt        mpu_3     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSI       su        a         vss       vss   sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off only while a sits below about 0.35 V
XMSJ       vdd       su        nd        vss   sky130_fd_pr__nfet_01v8 W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the chain until a rises

* servo current into the ibw master
XMD_0      md_1      nd        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
XMD_1      nd        nd        md_1      vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_0      mo_1      nd        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit, 1:1 into the ibw master
XMO_1      iout      nd        mo_1      vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica tail chain, a copy of the sections' own
XMW_0      mw_1      iw        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibw diode unit
XMW_1      iw        iw        mw_1      vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1_0     mc1_1     iw        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit, three in all
XMC1_1     pbr       iw        mc1_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2_0     mc2_1     iw        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2_1     pbr       iw        mc2_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3_0     mc3_1     iw        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3_1     pbr       iw        mc3_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMA_0     mma_1     pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master of the replica tails, 1:1 in the same array
XMMA_1     mma_2     pbr       mma_1     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_2     mma_3     pbr       mma_2     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA_3     pbr       pbr       mma_3     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMB_0     mmb_1     pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMB_1     mmb_2     pbr       mmb_1     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMB_2     mmb_3     pbr       mmb_2     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMB_3     pbr       pbr       mmb_3     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMC_0     mmc_1     pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMC_1     mmc_2     pbr       mmc_1     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMC_2     mmc_3     pbr       mmc_2     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMC_3     pbr       pbr       mmc_3     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMD_0     mmd_1     pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMD_1     mmd_2     pbr       mmd_1     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMD_2     mmd_3     pbr       mmd_2     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMD_3     pbr       pbr       mmd_3     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator and common-mode capacitance
XCAB a b sky130_fd_pr__cap_mim_m3_1 W=70.7 L=70.7
XCA a vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCB b vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* wire loads
Cw_a       a       vss 10f
Cw_b       b       vss 10f
Cw_sa      sa      vss 3f
Cw_sb      sb      vss 3f
Cw_spw     spw     vss 3f
Cw_snw     snw     vss 3f
Cw_vctn    vctn    vss 5f
Cw_pc      pc      vss 2f
Cw_cc      cc      vss 2f
Cw_ce      ce      vss 2f
Cw_vref    vref    vss 3f
Cw_pt      pt      vss 5f
Cw_pe      pe      vss 3f
Cw_nd      nd      vss 5f
Cw_iw      iw      vss 5f
Cw_pbr     pbr     vss 5f
Cw_g       g       vss 5f
Cw_dv_18   dv_18   vss 5f
Cw_dv_14   dv_14   vss 3f
Cw_dv_2    dv_2    vss 3f
Cw_su      su      vss 2f
Cw_iin     iin     vss 5f

.ends gm_servo
