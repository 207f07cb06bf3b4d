* ------------------------------------------------------------------------------
* bpf_core.spice : band-pass section without its common-mode loops
* ------------------------------------------------------------------------------

* Biquad of the reference thesis (Low-power OTA-C filter applied to a cardiac
* activity detector, section 4.2). All three feedback OTAs are equal, so
* gm2 = gm3 = gm4 and Q sets C1/C2 = 1/Q^2. The internal node then carries the
* same DC gain and swing as with a small gm2 and equal capacitors.

.subckt bpf_core inp inn outp outn intp intn vctlo vctli ibf ibg ibw vdd vss

* local bias
XMF  ibf ibf vss vss sky130_fd_pr__nfet_01v8 W=2    L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ If diode, IC 0.2, master of cmfb tails
XMG  ibg ibg vss vss sky130_fd_pr__nfet_01v8 W=1.8  L=20 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ Ig diode, sets K = gm1/gm4 near 8.9
* ota_fb tail chain: ibw into a diode unit, four copy units into the pb
* master. Each unit is two devices in series with one gate, so the upper one
* cascodes the lower and the copies hold their ratio while pb moves.
XMW_0  wm   ibw  vss  vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibw diode unit
XMW_1  ibw  ibw  wm   vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1_0 c1   ibw  vss  vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit, four in all
XMC1_1 pb   ibw  c1   vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2_0 c2   ibw  vss  vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2_1 pb   ibw  c2   vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3_0 c3   ibw  vss  vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3_1 pb   ibw  c3   vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4_0 c4   ibw  vss  vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4_1 pb   ibw  c4   vss sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB pb  pb  vdd vdd sky130_fd_pr__pfet_01v8 W=2    L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master of the ota_fb tails, 1:1

* transconductors
X1 inp  inn  outp outn vctlo ibg vdd vss ota_in
X2 outp outn intp intn vctli pb  vdd vss ota_fb
X3 intn intp outp outn vctlo pb  vdd vss ota_fb
X4 outn outp outp outn vctlo pb  vdd vss ota_fb

* integrating capacitors, cross-connected halves
XC1A intp intn sky130_fd_pr__cap_mim_m3_1 W=67.3  L=67.3 $ C1 half, 9.1 pF
XC1B intn intp sky130_fd_pr__cap_mim_m3_1 W=67.3  L=67.3 $ C1 half, 9.1 pF
XC2A outp outn sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 $ C2 half, 1.6 pF
XC2B outn outp sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 $ C2 half, 1.6 pF

* Each output also has 3 pF to vss. The common-mode loop of the output pair
* sums the currents of eight loads, so it needs that capacitance for 60 degrees
* of margin. Differentially it counts as 1.5 pF of C2.
XCMP outp vss  sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 $ 3 pF common-mode load
XCMN outn vss  sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 $ 3 pF common-mode load

* wire loads
Cw_outp  outp  vss 20f
Cw_outn  outn  vss 20f
Cw_intp  intp  vss 20f
Cw_intn  intn  vss 20f
Cw_pb    pb    vss 10f

.ends bpf_core
