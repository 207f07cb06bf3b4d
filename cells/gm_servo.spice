* ------------------------------------------------------------------------------
* gm_servo.spice : ota_fb tail servo against a gate-driven replica
* ------------------------------------------------------------------------------

.subckt gm_servo iin iout iw vcm vdd vss

* ------------------------------------------------------------------------------
* Gate-driven replica of OTA1
* ------------------------------------------------------------------------------

* ifs diode and tails, OTA1's own tail structure
XMR        iin       iin       vss       vss   sky130_fd_pr__nfet_01v8 W=2.72  L=20  ad=0.79 as=0.79 pd=6.02 ps=6.02 $ one OTA1 tail unit
XMTA       sa        iin       vss       vss   sky130_fd_pr__nfet_01v8 W=2.72  L=20  ad=0.79 as=0.79 pd=6.02 ps=6.02 $ one unit a side, If/4
XMTB       sb        iin       vss       vss   sky130_fd_pr__nfet_01v8 W=2.72  L=20  ad=0.79 as=0.79 pd=6.02 ps=6.02

* pair and degeneration
XMNA       na        dv_14     sa        vss   sky130_fd_pr__nfet_01v8 W=40    L=8   ad=11.6 as=11.6 pd=80.58 ps=80.58 $ OTA1 pair at four times the area, W/L 5
XMNB       nb        dv_2      sb        vss   sky130_fd_pr__nfet_01v8 W=40    L=8   ad=11.6 as=11.6 pd=80.58 ps=80.58
XMDA       sa        dv_14     sb        vss   sky130_fd_pr__nfet_01v8 W=22.8  L=8   ad=6.612 as=6.612 pd=46.18 ps=46.18 $ W/L 2.85, k = 1.75 as in OTA1
XMDB       sa        dv_2      sb        vss   sky130_fd_pr__nfet_01v8 W=22.8  L=8   ad=6.612 as=6.612 pd=46.18 ps=46.18

* The pair's drains sit in PMOS diodes of 6 units, and one unit copies each
* drain current into the other side's comparison node. The fold gives the pair
* its own headroom, and its ratio lets the well replica run near ibw.
XMFA0_0    mfa0_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold diode, 6 units of 4 in series
XMFA0_1    mfa0_2    na        mfa0_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA0_2    mfa0_3    na        mfa0_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA0_3    na        na        mfa0_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA1_0    mfa1_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA1_1    mfa1_2    na        mfa1_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA1_2    mfa1_3    na        mfa1_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA1_3    na        na        mfa1_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA2_0    mfa2_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA2_1    mfa2_2    na        mfa2_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA2_2    mfa2_3    na        mfa2_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA2_3    na        na        mfa2_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA3_0    mfa3_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA3_1    mfa3_2    na        mfa3_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA3_2    mfa3_3    na        mfa3_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA3_3    na        na        mfa3_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA4_0    mfa4_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA4_1    mfa4_2    na        mfa4_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA4_2    mfa4_3    na        mfa4_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA4_3    na        na        mfa4_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA5_0    mfa5_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA5_1    mfa5_2    na        mfa5_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA5_2    mfa5_3    na        mfa5_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA5_3    na        na        mfa5_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFAC_0    mfac_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit, 1:6 into cy
XMFAC_1    mfac_2    na        mfac_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFAC_2    mfac_3    na        mfac_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFAC_3    cy        na        mfac_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58

XMFB0_0    mfb0_1    nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB0_1    mfb0_2    nb        mfb0_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB0_2    mfb0_3    nb        mfb0_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB0_3    nb        nb        mfb0_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB1_0    mfb1_1    nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB1_1    mfb1_2    nb        mfb1_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB1_2    mfb1_3    nb        mfb1_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB1_3    nb        nb        mfb1_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB2_0    mfb2_1    nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB2_1    mfb2_2    nb        mfb2_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB2_2    mfb2_3    nb        mfb2_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB2_3    nb        nb        mfb2_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB3_0    mfb3_1    nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB3_1    mfb3_2    nb        mfb3_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB3_2    mfb3_3    nb        mfb3_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB3_3    nb        nb        mfb3_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB4_0    mfb4_1    nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB4_1    mfb4_2    nb        mfb4_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB4_2    mfb4_3    nb        mfb4_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB4_3    nb        nb        mfb4_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB5_0    mfb5_1    nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB5_1    mfb5_2    nb        mfb5_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB5_2    mfb5_3    nb        mfb5_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB5_3    nb        nb        mfb5_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFBC_0    mfbc_1    nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFBC_1    mfbc_2    nb        mfbc_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFBC_2    mfbc_3    nb        mfbc_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFBC_3    cx        nb        mfbc_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58


* ------------------------------------------------------------------------------
* Well-driven replica of the ota_fb pair
* ------------------------------------------------------------------------------

* Each tail is four stacks of four ota_fb tail units, the same W/L at 16
* times the area. A single unit gave 5.7 mV of input offset sigma, nearly
* all from the two tails, since only the source degeneration carries their
* difference to the drains.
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

XMPA       cx        vss       spw       vcm   sky130_fd_pr__pfet_01v8 W=64    L=16  ad=18.56 as=18.56 pd=128.6 ps=128.6 $ ota_fb pair at 16 times the area, W/L 4
XMPB       cy        vss       snw       dv_18 sky130_fd_pr__pfet_01v8 W=64    L=16  ad=18.56 as=18.56 pd=128.6 ps=128.6
XMQA       spw       vss       snw       vcm   sky130_fd_pr__pfet_01v8 W=25.6  L=16  ad=7.424 as=7.424 pd=51.78 ps=51.78 $ W/L 1.6, k = 2.5 as in ota_fb
XMQB       spw       vss       snw       dv_18 sky130_fd_pr__pfet_01v8 W=25.6  L=16  ad=7.424 as=7.424 pd=51.78 ps=51.78

* ------------------------------------------------------------------------------
* Comparison and output
* ------------------------------------------------------------------------------

* cx and cy each collect one replica side and the other side's fold copy.
* The mirror takes cx from cy, so cy integrates the difference of the two
* replicas' differential currents on its own capacitor.
XMX0_0     mx0_1     cx        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, 4 units
XMX0_1     mx0_2     cx        mx0_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX0_2     mx0_3     cx        mx0_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX0_3     cx        cx        mx0_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX1_0     mx1_1     cx        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX1_1     mx1_2     cx        mx1_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX1_2     mx1_3     cx        mx1_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX1_3     cx        cx        mx1_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX2_0     mx2_1     cx        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX2_1     mx2_2     cx        mx2_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX2_2     mx2_3     cx        mx2_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX2_3     cx        cx        mx2_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX3_0     mx3_1     cx        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX3_1     mx3_2     cx        mx3_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX3_2     mx3_3     cx        mx3_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX3_3     cx        cx        mx3_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY0_0     my0_1     cx        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror copy, 4 units
XMY0_1     my0_2     cx        my0_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY0_2     my0_3     cx        my0_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY0_3     cy        cx        my0_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY1_0     my1_1     cx        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY1_1     my1_2     cx        my1_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY1_2     my1_3     cx        my1_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY1_3     cy        cx        my1_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY2_0     my2_1     cx        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY2_1     my2_2     cx        my2_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY2_2     my2_3     cx        my2_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY2_3     cy        cx        my2_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY3_0     my3_1     cx        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY3_1     my3_2     cx        my3_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY3_2     my3_3     cx        my3_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY3_3     cy        cx        my3_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO0_0     mo0_1     cy        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output into the ibw master, 3 units for cy near cx
XMO0_1     mo0_2     cy        mo0_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO0_2     mo0_3     cy        mo0_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO0_3     iout      cy        mo0_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1_0     mo1_1     cy        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1_1     mo1_2     cy        mo1_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1_2     mo1_3     cy        mo1_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1_3     iout      cy        mo1_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2_0     mo2_1     cy        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2_1     mo2_2     cy        mo2_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2_2     mo2_3     cy        mo2_2     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2_3     iout      cy        mo2_3     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58

XCY0 cy vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ dominant pole

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* While cy sits low the detector's pull-up holds sw high, and fold units
* from na charge cy. Once the output unit's copy sinks more than the
* pull-up, sw falls and the switch opens with its source above its gate.
XMSP_0     msp_1     nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ detector pull-up, two fold units in series, Inb/12
XMSP_1     msp_2     nb        msp_1     vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP_2     msp_3     nb        msp_2     vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP_3     msp_4     nb        msp_3     vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP_4     msp_5     nb        msp_4     vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP_5     msp_6     nb        msp_5     vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP_6     msp_7     nb        msp_6     vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP_7     sw        nb        msp_7     vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD0_0    msd0_1    cy        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ detector, one output unit
XMSD0_1    msd0_2    cy        msd0_1    vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD0_2    msd0_3    cy        msd0_2    vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD0_3    sw        cy        msd0_3    vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA0_0    msa0_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ start-up current, 4 fold units
XMSA0_1    msa0_2    na        msa0_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA0_2    msa0_3    na        msa0_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA0_3    kick      na        msa0_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA1_0    msa1_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA1_1    msa1_2    na        msa1_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA1_2    msa1_3    na        msa1_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA1_3    kick      na        msa1_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA2_0    msa2_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA2_1    msa2_2    na        msa2_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA2_2    msa2_3    na        msa2_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA2_3    kick      na        msa2_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA3_0    msa3_1    na        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA3_1    msa3_2    na        msa3_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA3_2    msa3_3    na        msa3_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA3_3    kick      na        msa3_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSS       kick      sw        cy        vss   sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up switch


* ------------------------------------------------------------------------------
* Replica inputs
* ------------------------------------------------------------------------------

* One weak-inversion divider above vcm in an isolated p-well on vcm: the
* wells take its ends and the NMOS gates two inner taps, so the ratio of
* the two inputs holds over temperature.
XMS0       dv_1      g         vcm       vcm   sky130_fd_pr__nfet_01v8 W=4     L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ chain, 18 units in series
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
* Two fold units feed the divider. With one, the operating point at 1e-15 S
* failed at slow_cold and fell back to a transient with the divider collapsed.
XMPDA_0    mpda_1    nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider current, 2 fold units, Inb/3
XMPDA_1    mpda_2    nb        mpda_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDA_2    mpda_3    nb        mpda_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDA_3    g         nb        mpda_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDB_0    mpdb_1    nb        vdd       vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDB_1    mpdb_2    nb        mpdb_1    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDB_2    mpdb_3    nb        mpdb_2    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDB_3    g         nb        mpdb_3    vdd   sky130_fd_pr__pfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Replica tail chain
* ------------------------------------------------------------------------------

* A fourth ibw copy returns through a diode unit and copy units, as in a
* section, to the master of the replica tails.
XMW_0      mw_1      iw        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibw diode unit
XMW_1      iw        iw        mw_1      vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1_0     mc1_1     iw        vss       vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit, 1 in all
XMC1_1     pbr       iw        mc1_1     vss   sky130_fd_pr__nfet_01v8 W=4     L=20  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMA_0     mma_1     pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master of the replica tails, 6 stacks, tails 4/6 of ibwr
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
XMME_0     mme_1     pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMME_1     mme_2     pbr       mme_1     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMME_2     mme_3     pbr       mme_2     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMME_3     pbr       pbr       mme_3     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMF_0     mmf_1     pbr       vdd       vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMF_1     mmf_2     pbr       mmf_1     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMF_2     mmf_3     pbr       mmf_2     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMF_3     pbr       pbr       mmf_3     vdd   sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_sw       sw       vss 2f
Cw_kick     kick     vss 2f
Cw_na       na       vss 5f
Cw_nb       nb       vss 5f
Cw_cx       cx       vss 10f
Cw_cy       cy       vss 10f
Cw_sa       sa       vss 3f
Cw_sb       sb       vss 3f
Cw_spw      spw      vss 3f
Cw_snw      snw      vss 3f
Cw_iw       iw       vss 5f
Cw_pbr      pbr      vss 5f
Cw_g        g        vss 5f
Cw_dv_18    dv_18    vss 5f
Cw_dv_14    dv_14    vss 3f
Cw_dv_2     dv_2     vss 3f
Cw_iin      iin      vss 5f

.ends gm_servo
