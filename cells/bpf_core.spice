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
X1  inp  inn  outp outn vctlo ibg vdd vss ota_in
X2  outp outn intp intn vctli pb  vdd vss ota_int
X3A intn intp outp outn vctlo pb  vdd vss ota_fb
X3B intn intp outp outn vctlo pb  vdd vss ota_fb
X3C intn intp outp outn vctlo pb  vdd vss ota_fb
X4  outn outp outp outn vctlo pb  vdd vss ota_fb

* OTA3 is three ota_fb and C1 three times as large, which keeps f0 and Q and
* divides the internal node's DC gain from the input by three.
* integrating capacitors, cross-connected halves of 0.2 pF units
XC1A001 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ C1 half, 133 units, 26.55 pF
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
XC1A043 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A044 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A045 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A046 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A047 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A048 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A049 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A050 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A051 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A052 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A053 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A054 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A055 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A056 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A057 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A058 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A059 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A060 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A061 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A062 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A063 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A064 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A065 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A066 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A067 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A068 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A069 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A070 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A071 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A072 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A073 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A074 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A075 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A076 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A077 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A078 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A079 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A080 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A081 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A082 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A083 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A084 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A085 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A086 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A087 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A088 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A089 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A090 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A091 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A092 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A093 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A094 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A095 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A096 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A097 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A098 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A099 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A100 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A101 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A102 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A103 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A104 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A105 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A106 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A107 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A108 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A109 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A110 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A111 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A112 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A113 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A114 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A115 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A116 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A117 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A118 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A119 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A120 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A121 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A122 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A123 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A124 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A125 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A126 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A127 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A128 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A129 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A130 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A131 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A132 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1A133 intp intn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B001 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 $ C1 half, 133 units, 26.55 pF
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
XC1B043 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B044 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B045 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B046 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B047 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B048 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B049 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B050 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B051 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B052 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B053 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B054 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B055 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B056 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B057 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B058 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B059 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B060 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B061 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B062 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B063 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B064 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B065 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B066 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B067 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B068 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B069 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B070 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B071 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B072 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B073 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B074 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B075 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B076 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B077 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B078 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B079 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B080 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B081 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B082 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B083 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B084 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B085 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B086 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B087 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B088 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B089 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B090 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B091 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B092 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B093 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B094 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B095 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B096 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B097 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B098 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B099 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B100 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B101 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B102 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B103 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B104 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B105 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B106 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B107 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B108 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B109 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B110 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B111 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B112 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B113 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B114 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B115 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B116 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B117 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B118 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B119 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B120 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B121 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B122 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B123 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B124 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B125 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B126 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B127 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B128 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B129 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B130 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B131 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B132 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XC1B133 intn intp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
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

* The internal loop drives the eight load units of ota_int and gets the same
* 3 pF on each node. Differentially it counts as 1.5 pF of C1.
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
