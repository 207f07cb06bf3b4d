* ------------------------------------------------------------------------------
* trim_dac.spice : five-bit binary current trim DAC
* ------------------------------------------------------------------------------

.subckt trim_dac iin iout b0 b1 b2 b3 b4 vdd vss

* iout sinks the sum of the enabled bits. Every device is an NMOS, so vdd
* has no connection here.

* unit diode
XMD iin iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 to 230 pA, weak inversion, unit of every branch

* bit 0, 1 unit
XM0_0 x0 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 3.5% pair sigma at 0.2 nA
XS0 iout b0 x0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off leak 0.2 pA at 70 C, triode when on
Cw_x0 x0 vss 2f

* bit 1, 2 units
XM1_0 x1 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 3.5% pair sigma at 0.2 nA
XM1_1 x1 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 iout b1 x1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off leak 0.2 pA at 70 C, triode when on
Cw_x1 x1 vss 3f

* bit 2, 4 units
XM2_0 x2 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 3.5% pair sigma at 0.2 nA
XM2_1 x2 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_2 x2 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_3 x2 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 iout b2 x2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off leak 0.2 pA at 70 C, triode when on
Cw_x2 x2 vss 4f

* bit 3, 8 units
XM3_0 x3 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 3.5% pair sigma at 0.2 nA
XM3_1 x3 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_2 x3 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_3 x3 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_4 x3 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_5 x3 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_6 x3 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_7 x3 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 iout b3 x3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off leak 0.2 pA at 70 C, triode when on
Cw_x3 x3 vss 5f

* bit 4, 16 units
XM4_0 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 3.5% pair sigma at 0.2 nA
XM4_1 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_2 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_3 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_4 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_5 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_6 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_7 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_8 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_9 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_10 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_11 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_12 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_13 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_14 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_15 x4 iin vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 iout b4 x4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off leak 0.2 pA at 70 C, triode when on
Cw_x4 x4 vss 6f

.ends trim_dac
