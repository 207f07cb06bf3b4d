* ------------------------------------------------------------------------------
* bpf_core.spice : band-pass section without its common-mode loops
* ------------------------------------------------------------------------------

* Biquad of the reference thesis (Low-power OTA-C filter applied to a cardiac
* activity detector, section 4.2), w0^2 = gm2 gm3/(C1 C2), w0/Q = gm4/C2 and
* K = gm1/gm4. With gm3 = 2 gm4 and gm2 = gm4/2, gm2 gm3 = gm4^2 and
* C1/C2 = 1/Q^2.

.subckt bpf_core inp inn outp outn intp intn vctlo vctli ibf ibg ibw vdd vss

* local references
XMF    ibf  ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=0.68 L=20 ad=0.20 as=0.20 pd=1.94 ps=1.94 $ If/8 diode, one cmfb tail unit
XMG    ibg  ibg  vss  vss  sky130_fd_pr__nfet_01v8 W=2.72 L=20 ad=0.79 as=0.79 pd=6.02 ps=6.02 $ Ig/4 diode, one OTA1 tail unit, 54 um2 for 1.2% copy sigma

* ota_fb tail chain: ibw into a diode unit, two copy units into the pb
* master. Each unit is two devices in series with one gate, so the upper one
* cascodes the lower and the copies hold their ratio while pb moves.
XMW_0  wm   ibw  vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibw diode unit
XMW_1  ibw  ibw  wm   vss  sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1_0 c1   ibw  vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit, two in all, 2 ibw for the half-current pairs
XMC1_1 pb   ibw  c1   vss  sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2_0 c2   ibw  vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2_1 pb   ibw  c2   vss  sky130_fd_pr__nfet_01v8 W=4    L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 W=2    L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master of the ota_fb and ota_int tails, 1:1

* transconductors
X1  inp  inn  outp outn vctlo ibg vdd vss ota_in
X2  outp outn intp intn vctli pb  vdd vss ota_int
X3A intn intp outp outn vctlo pb  vdd vss ota_fb
X3B intn intp outp outn vctlo pb  vdd vss ota_fb
X4  outn outp outp outn vctlo pb  vdd vss ota_fb

* OTA3 is two ota_fb units, which halves the internal node's DC gain from the
* input, and OTA2 runs at half the tail current with C1 in proportion.

* integrating capacitors, cross-connected halves of 0.2 pF units
* C1 has 42 units a half, an even count, so that the two halves fill a
* common-centroid checkerboard (6 x 14 units).
XC1A001 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ C1 half, 42 units, 8.38 pF
XC1A002 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A003 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A004 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A005 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A006 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A007 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A008 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A009 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A010 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A011 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A012 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A013 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A014 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A015 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A016 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A017 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A018 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A019 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A020 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A021 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A022 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A023 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A024 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A025 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A026 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A027 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A028 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A029 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A030 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A031 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A032 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A033 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A034 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A035 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A036 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A037 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A038 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A039 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A040 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A041 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A042 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B001 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ C1 half, 42 units, 8.38 pF
XC1B002 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B003 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B004 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B005 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B006 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B007 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B008 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B009 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B010 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B011 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B012 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B013 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B014 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B015 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B016 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B017 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B018 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B019 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B020 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B021 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B022 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B023 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B024 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B025 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B026 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B027 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B028 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B029 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B030 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B031 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B032 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B033 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B034 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B035 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B036 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B037 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B038 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B039 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B040 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B041 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B042 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2A01 outp outn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ C2 half, 8 units, 1.60 pF
XC2A02 outp outn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2A03 outp outn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2A04 outp outn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2A05 outp outn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2A06 outp outn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2A07 outp outn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2A08 outp outn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2B01 outn outp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ C2 half, 8 units, 1.60 pF
XC2B02 outn outp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2B03 outn outp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2B04 outn outp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2B05 outn outp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2B06 outn outp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2B07 outn outp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC2B08 outn outp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8

* Each output also has 3 pF to vss. The common-mode loop of the output pair
* sums the currents of twelve loads, so it needs that capacitance for 50 degrees
* of margin. Differentially it counts as 1.5 pF of C2.
XCMP01 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ 3 pF common-mode load, 15 units
XCMP02 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP03 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP04 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP05 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP06 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP07 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP08 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP09 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP10 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP11 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP12 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP13 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP14 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMP15 outp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN01 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ 3 pF common-mode load, 15 units
XCMN02 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN03 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN04 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN05 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN06 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN07 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN08 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN09 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN10 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN11 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN12 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN13 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN14 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCMN15 outn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8

* The internal loop drives the sixteen load units of ota_int and gets the
* same 3 pF on each node. Differentially it counts as 1.5 pF of C1.
XCIP01 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ 3 pF common-mode load, 15 units
XCIP02 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP03 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP04 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP05 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP06 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP07 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP08 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP09 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP10 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP11 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP12 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP13 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP14 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIP15 intp vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN01 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ 3 pF common-mode load, 15 units
XCIN02 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN03 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN04 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN05 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN06 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN07 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN08 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN09 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN10 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN11 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN12 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN13 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN14 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCIN15 intn vss sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8

.ends bpf_core
