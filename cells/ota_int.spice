* ------------------------------------------------------------------------------
* ota_int.spice : integrating transconductor sized for offset
* ------------------------------------------------------------------------------

* The output of a section settles at the input offset of this OTA, and its
* well-driven pair turns each 1% of mirror or load mismatch into about 2.3 mV.
* Pair, degeneration and tails are exactly those of ota_fb, so gm2 tracks gm3
* and gm4 and the same tail master serves it. Mirrors and loads are 2 x 2
* series-parallel arrays of the ota_fb units, four times the area at the same
* W/L, which halves their share of the offset.

.subckt ota_int inp inn outp outn vctl ib vdd vss

* tail sources
XMT1  sp   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as ota_fb, 1:1 with pb
XMT2  sn   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as ota_fb, 1:1 with pb

* well-driven pair
XMI1  dp   vss  sp   inp  sky130_fd_pr__pfet_01v8 W=16  L=4  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ota_fb
XMI2  dn   vss  sn   inn  sky130_fd_pr__pfet_01v8 W=16  L=4  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ota_fb

* triode degeneration
XMD1  sp   vss  sn   inp  sky130_fd_pr__pfet_01v8 W=6.4 L=4  ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as ota_fb, k = 2.5
XMD2  sp   vss  sn   inn  sky130_fd_pr__pfet_01v8 W=6.4 L=4  ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as ota_fb, k = 2.5

* mirror diodes, 2 x 2 units each
XMN1A dp   dp   mdp  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ W/L of one unit, 160 um2 a side
XMN1B dp   dp   mdp  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN1C mdp  dp   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN1D mdp  dp   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN2A dn   dn   mdn  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ W/L of one unit, 160 um2 a side
XMN2B dn   dn   mdn  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN2C mdn  dn   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN2D mdn  dn   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58

* mirror copies to the outputs
XMN3A outp dp   mop  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1:1, same array as the diode
XMN3B outp dp   mop  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN3C mop  dp   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN3D mop  dp   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN4A outn dn   mon  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1:1, same array as the diode
XMN4B outn dn   mon  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN4C mon  dn   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN4D mon  dn   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58

* Loads on the internal node's loop. Each array has the W/L of one cmfb
* diode unit, so the loop still balances near vcm, and four times its gate
* area, which lowers the pole at vctl.
XML1A outp vctl lp   vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 80 um2 a side, gm/ID 17
XML1B outp vctl lp   vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML1C lp   vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML1D lp   vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2A outn vctl ln   vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 80 um2 a side, gm/ID 17
XML2B outn vctl ln   vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2C ln   vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2D ln   vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends ota_int
