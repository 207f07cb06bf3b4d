* ------------------------------------------------------------------------------
* trim_dac.spice : five-bit binary current trim DAC
* ------------------------------------------------------------------------------

.subckt trim_dac iin iout b0 b1 b2 b3 b4 vdd vss

* iout sinks the enabled branches and carries no base current. It must be
* held above vss from outside (a cascode source in bias). No device uses vdd.

* The input diode is four units, so one step is a quarter of iin. That keeps
* the unit mirrors in bias at a current they copy well while each DAC's step
* follows its master down to a quarter.
XMD_0      iin       iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58 $ diode, four units of 15 to 102 pA, gm/ID 25
XMD_1      iin       iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMD_2      iin       iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMD_3      iin       iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58

* The switches are not weighted. Each is in triode when on, and one minimum
* switch per bit keeps the off leakage to that of five switches.

* bit 0
XM0_0      x0        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58 $ unit copy, 2.1% sigma against the diode
XS0        iout      b0     x0        vss  sky130_fd_pr__nfet_01v8 W=0.5   L=20  ad=0.145  as=0.145  pd=1.58   ps=1.58 $ 0.2 pA off at 70 C

* bit 1
XM1_0      x1        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58 $ unit copy
XM1_1      x1        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XS1        iout      b1     x1        vss  sky130_fd_pr__nfet_01v8 W=0.5   L=20  ad=0.145  as=0.145  pd=1.58   ps=1.58 $ 0.2 pA off at 70 C

* bit 2
XM2_0      x2        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58 $ unit copy
XM2_1      x2        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM2_2      x2        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM2_3      x2        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XS2        iout      b2     x2        vss  sky130_fd_pr__nfet_01v8 W=0.5   L=20  ad=0.145  as=0.145  pd=1.58   ps=1.58 $ 0.2 pA off at 70 C

* bit 3
XM3_0      x3        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58 $ unit copy
XM3_1      x3        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM3_2      x3        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM3_3      x3        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM3_4      x3        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM3_5      x3        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM3_6      x3        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM3_7      x3        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XS3        iout      b3     x3        vss  sky130_fd_pr__nfet_01v8 W=0.5   L=20  ad=0.145  as=0.145  pd=1.58   ps=1.58 $ 0.2 pA off at 70 C

* bit 4
XM4_0      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58 $ unit copy
XM4_1      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_2      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_3      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_4      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_5      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_6      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_7      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_8      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_9      x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_10     x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_11     x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_12     x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_13     x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_14     x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM4_15     x4        iin    vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XS4        iout      b4     x4        vss  sky130_fd_pr__nfet_01v8 W=0.5   L=20  ad=0.145  as=0.145  pd=1.58   ps=1.58 $ 0.2 pA off at 70 C

* wire loads
Cw_x0      x0        vss  3f
Cw_x1      x1        vss  3f
Cw_x2      x2        vss  3f
Cw_x3      x3        vss  4f
Cw_x4      x4        vss  4f

.ends trim_dac
