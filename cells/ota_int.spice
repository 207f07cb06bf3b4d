* ------------------------------------------------------------------------------
* ota_int.spice : integrating transconductor sized for offset
* ------------------------------------------------------------------------------

* The output of a section settles at the input offset of this OTA, and its
* well-driven pair turns each 1% of mirror or load mismatch into about 2.3 mV.
* Pair, degeneration and tails are those of ota_fb, so gm2 tracks gm3 and gm4
* and the same tail master serves it. The copy stays 1:1, because a 2:1 copy
* would put the inner pole, already near 4 kHz at this current, inside the
* integrator loop's band. Mirrors are 2 x 2 series-parallel arrays of the
* ota_fb unit, four times the area at the same W/L.

.subckt ota_int inp inn outp outn vctl ib vdd vss

* tail sources
XMT1   sp   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.8 nA, gm2 at half of gm4, 1:1 with pb
XMT2   sn   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.8 nA, gm2 at half of gm4, 1:1 with pb

* well-driven pair
XMI1   dp   vss  sp   inp  sky130_fd_pr__pfet_01v8 W=16  L=4  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ota_fb
XMI2   dn   vss  sn   inn  sky130_fd_pr__pfet_01v8 W=16  L=4  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as ota_fb

* triode degeneration
XMD1   sp   vss  sn   inp  sky130_fd_pr__pfet_01v8 W=6.4 L=4  ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as ota_fb, k = 2.5
XMD2   sp   vss  sn   inn  sky130_fd_pr__pfet_01v8 W=6.4 L=4  ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as ota_fb, k = 2.5

* mirror diodes, 2 x 2 units each
XMN1A  dp   dp   mdp  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ W/L of one unit, 160 um2 a side
XMN1B  dp   dp   mdp  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN1C  mdp  dp   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN1D  mdp  dp   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN2A  dn   dn   mdn  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ W/L of one unit, 160 um2 a side
XMN2B  dn   dn   mdn  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN2C  mdn  dn   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN2D  mdn  dn   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58

* mirror copies to the outputs
XMN3A  outp dp   mop  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1:1, same array as the diode
XMN3B  outp dp   mop  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN3C  mop  dp   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN3D  mop  dp   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN4A  outn dn   mon  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1:1, same array as the diode
XMN4B  outn dn   mon  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN4C  mon  dn   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN4D  mon  dn   vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58

* Loads on the internal node's loop, two parallel stacks of four cmfb diode
* units a side. The stacks share their middle nodes.
XML1A0 outp vctl lp1  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ half the W/L of a cmfb diode unit, 1.5 nA, 160 um2 a side
XML1A1 lp1  vctl lp2  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML1A2 lp2  vctl lp3  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML1A3 lp3  vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML1B0 outp vctl lp1  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML1B1 lp1  vctl lp2  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML1B2 lp2  vctl lp3  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML1B3 lp3  vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2A0 outn vctl ln1  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ half the W/L of a cmfb diode unit, 1.5 nA, 160 um2 a side
XML2A1 ln1  vctl ln2  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2A2 ln2  vctl ln3  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2A3 ln3  vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2B0 outn vctl ln1  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2B1 ln1  vctl ln2  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2B2 ln2  vctl ln3  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2B3 ln3  vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends ota_int
