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
XMP  pb  ibf vss vss sky130_fd_pr__nfet_01v8 W=0.68 L=20 ad=0.20 as=0.20 pd=1.94 ps=1.94 $ unit, 0.34 If into the pb diode
XMPB pb  pb  vdd vdd sky130_fd_pr__pfet_01v8 W=2    L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master of the ota_fb tails, 1:1
XMW  ibw ibw vss vss sky130_fd_pr__nfet_01v8 W=2    L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibw diode, holds the port until the ota_fb tail chain moves to it

* transconductors
X1 inp  inn  outp outn vctlo ibg vdd vss ota_in
X2 outp outn intp intn vctli pb  vdd vss ota_fb
X3 intn intp outp outn vctlo pb  vdd vss ota_fb
X4 outn outp outp outn vctlo pb  vdd vss ota_fb

* integrating capacitors, cross-connected halves of 0.2 pF units
XC1A01 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ C1 half, 46 units, 9.18 pF
XC1A02 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A03 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A04 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A05 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A06 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A07 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A08 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A09 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A10 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A11 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A12 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A13 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A14 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A15 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A16 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A17 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A18 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A19 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A20 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A21 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A22 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A23 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A24 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A25 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A26 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A27 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A28 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A29 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A30 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A31 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A32 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A33 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A34 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A35 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A36 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A37 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A38 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A39 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A40 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A41 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A42 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A43 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A44 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A45 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A46 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B01 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ C1 half, 46 units, 9.18 pF
XC1B02 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B03 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B04 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B05 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B06 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B07 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B08 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B09 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B10 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B11 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B12 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B13 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B14 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B15 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B16 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B17 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B18 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B19 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B20 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B21 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B22 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B23 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B24 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B25 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B26 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B27 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B28 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B29 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B30 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B31 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B32 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B33 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B34 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B35 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B36 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B37 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B38 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B39 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B40 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B41 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B42 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B43 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B44 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B45 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B46 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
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
* sums the currents of eight loads, so it needs that capacitance for 60 degrees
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

.ends bpf_core
