* ------------------------------------------------------------------------------
* bpf_core.spice : band-pass section without its common-mode loops
* ------------------------------------------------------------------------------

* Biquad of the reference thesis (Low-power OTA-C filter applied to a cardiac
* activity detector, section 4.2). All three feedback OTAs are equal, so
* gm2 = gm3 = gm4 and Q sets C1/C2 = 1/Q^2. The internal node then carries the
* same DC gain and swing as with a small gm2 and equal capacitors.

.subckt bpf_core inp inn outp outn intp intn vctlo vctli ibf ibg vdd vss

* local bias
XMF  ibf ibf vss vss sky130_fd_pr__nfet_01v8 W=2    L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ If diode, IC 0.2, master of cmfb tails
XMG  ibg ibg vss vss sky130_fd_pr__nfet_01v8 W=1.8  L=20 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ Ig diode, sets K = gm1/gm4 near 8.9
XMP  pb  ibf vss vss sky130_fd_pr__nfet_01v8 W=0.68 L=20 ad=0.20 as=0.20 pd=1.94 ps=1.94 $ unit, 0.34 If into the pb diode
XMPB pb  pb  vdd vdd sky130_fd_pr__pfet_01v8 W=2    L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master of the ota_fb tails, 1:1

* transconductors
X1 inp  inn  outp outn vctlo ibg vdd vss ota_in
X2 outp outn intp intn vctli pb  vdd vss ota_int
X3A intn intp outp outn vctlo pb vdd vss ota_fb
X3B intn intp outp outn vctlo pb vdd vss ota_fb
X3C intn intp outp outn vctlo pb vdd vss ota_fb
X4 outn outp outp outn vctlo pb  vdd vss ota_fb

* OTA3 is three ota_fb and C1 three times as large, which keeps f0 and Q and
* divides the internal node's DC gain from the input by three.
XC1A intp intn sky130_fd_pr__cap_mim_m3_1 W=115.07 L=115.07 $ C1 half, 26.55 pF, with the int loads 54.6 pF
XC1B intn intp sky130_fd_pr__cap_mim_m3_1 W=115.07 L=115.07 $ C1 half, 26.55 pF
XC2A outp outn sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 $ C2 half, 1.6 pF
XC2B outn outp sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 $ C2 half, 1.6 pF

* Each output also has 3 pF to vss. The common-mode loop of the output pair
* sums the currents of eight loads, so it needs that capacitance for 60 degrees
* of margin. Differentially it counts as 1.5 pF of C2.
XCMP outp vss  sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 $ 3 pF common-mode load
XCMN outn vss  sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 $ 3 pF common-mode load

* The internal loop drives the eight load units of ota_int and gets the same
* 3 pF on each node. Differentially it counts as 1.5 pF of C1.
XCIP intp vss  sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 $ 3 pF common-mode load
XCIN intn vss  sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 $ 3 pF common-mode load

* wire loads
Cw_outp  outp  vss 20f
Cw_outn  outn  vss 20f
Cw_intp  intp  vss 20f
Cw_intn  intn  vss 20f
Cw_pb    pb    vss 10f

.ends bpf_core
