* ------------------------------------------------------------------------------
* cmfb.spice : common-mode detector and load control
* ------------------------------------------------------------------------------

* Each side is compared with vcm in its own pair. The vcm halves are summed in
* the PMOS diode at vctl, which the loads of every OTA on the node pair copy.
* A pure differential swing leaves that sum unchanged.

.subckt cmfb outp outn vcm vctl ib vdd vss

* tail sources, two ibf diode units each
XMTA0 ta   ib   vss  vss  sky130_fd_pr__nfet_01v8 W=0.68 L=20 ad=0.20 as=0.20 pd=1.94 ps=1.94 $ If/4, 3.0 nA, gm/ID 22 (nfet L 16 table)
XMTA1 ta   ib   vss  vss  sky130_fd_pr__nfet_01v8 W=0.68 L=20 ad=0.20 as=0.20 pd=1.94 ps=1.94
XMTB0 tb   ib   vss  vss  sky130_fd_pr__nfet_01v8 W=0.68 L=20 ad=0.20 as=0.20 pd=1.94 ps=1.94 $ If/4, 3.0 nA, gm/ID 22 (nfet L 16 table)
XMTB1 tb   ib   vss  vss  sky130_fd_pr__nfet_01v8 W=0.68 L=20 ad=0.20 as=0.20 pd=1.94 ps=1.94

* detector pairs
XMA1  vdd  outp ta   vss  sky130_fd_pr__nfet_01v8 W=4    L=4  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.7 nA/sq, gm/ID 26 (nfet L 4 table)
XMA2  vctl vcm  ta   vss  sky130_fd_pr__nfet_01v8 W=4    L=4  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.7 nA/sq, gm/ID 26 (nfet L 4 table)
XMB1  vdd  outn tb   vss  sky130_fd_pr__nfet_01v8 W=4    L=4  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.7 nA/sq, gm/ID 26 (nfet L 4 table)
XMB2  vctl vcm  tb   vss  sky130_fd_pr__nfet_01v8 W=4    L=4  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.7 nA/sq, gm/ID 26 (nfet L 4 table)

* load reference diode
XMP   vctl vctl vdd  vdd  sky130_fd_pr__pfet_01v8 W=2    L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.0 nA, unit master of every load

.ends cmfb
