* ------------------------------------------------------------------------------
* ota_fb.spice : well-driven degenerated feedback transconductor
* ------------------------------------------------------------------------------

* The inputs drive the n-wells of a PMOS pair whose gates sit at vss. The well
* couples to the channel with (n-1)/n, about 0.2, so the linear range is about
* four times that of a gate-driven pair at the same k. Triode PMOS between the
* sources, in parallel and each driven from one side, give the core
* degeneration with k = 2.5.

* The pair runs at half the output current and each drain is copied 2:1 in
* equal units, so the cell draws three times its output current. The diode
* node then holds three units at half the current, which sets the inner pole.
* Each mirror unit is two W = 1 um devices in series. At W/L = 1/40 the unit
* sits nearer moderate inversion than a single W = 2 um device of the same
* area, which lowers the cell's noise current power in the pass band by a
* quarter and moves the inner pole from 12.5 kHz to 10 kHz.

.subckt ota_fb inp inn outp outn vctl ib vdd vss

* tail sources
XMT1    sp   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.8 nA, half the output, 1:1 with pb
XMT2    sn   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.8 nA, half the output, 1:1 with pb

* well-driven pair
XMI1    dp   vss  sp   inp  sky130_fd_pr__pfet_01v8 W=16  L=4  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 21 (pfet L 4 table), 64 um2 for offset
XMI2    dn   vss  sn   inn  sky130_fd_pr__pfet_01v8 W=16  L=4  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 21 (pfet L 4 table), 64 um2 for offset

* triode degeneration
XMD1    sp   vss  sn   inp  sky130_fd_pr__pfet_01v8 W=6.4 L=4  ad=1.86 as=1.86 pd=13.38 ps=13.38 $ W/L 1.6, k = 2.5
XMD2    sp   vss  sn   inn  sky130_fd_pr__pfet_01v8 W=6.4 L=4  ad=1.86 as=1.86 pd=13.38 ps=13.38 $ W/L 1.6, k = 2.5

* mirror diodes, one unit each
XMN1_1  dp   dp   mdp  vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ W/L 1/40, nearer moderate inversion for less thermal noise
XMN1_0  mdp  dp   vss  vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMN2_1  dn   dn   mdn  vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ W/L 1/40, nearer moderate inversion for less thermal noise
XMN2_0  mdn  dn   vss  vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58

* mirror copies, two units a side
XMN3A_1 outp dp   mopa vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 2:1 copy to the output
XMN3A_0 mopa dp   vss  vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMN3B_1 outp dp   mopb vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMN3B_0 mopb dp   vss  vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMN4A_1 outn dn   mona vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 2:1 copy to the output
XMN4A_0 mona dn   vss  vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMN4B_1 outn dn   monb vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMN4B_0 monb dn   vss  vss  sky130_fd_pr__nfet_01v8 W=1   L=20 ad=0.29 as=0.29 pd=2.58  ps=2.58

* common-mode controlled loads
XML1    outp vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ one cmfb diode unit, 3.6 nA, gm/ID 17 (pfet L 8 table)
XML2    outn vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2   L=10 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ one cmfb diode unit, 3.6 nA, gm/ID 17 (pfet L 8 table)

.ends ota_fb
