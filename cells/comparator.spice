* ------------------------------------------------------------------------------
* comparator.spice : detection comparator with starved buffer
* ------------------------------------------------------------------------------

.subckt comparator inp inn thp thn out ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMB    ib       ib      vss      vss  sky130_fd_pr__nfet_01v8 W=20   L=16   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ ibc = Iref/2, 5 nA, gm/ID 26, long L for mirror accuracy
XMBP   bias_p   ib      vss      vss  sky130_fd_pr__nfet_01v8 W=2    L=16   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.44 nA, narrow-width loss, buffer pull-up reference
XMPB   bias_p   bias_p  vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=5    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.44 nA diode, unit of the pull-up limit

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------

* Pair A compares inp with thp, pair B compares inn with thn. The tail of
* pair B sits about 160 mV lower, and the drain conductance of these weak
* inversion devices does not fall with L, so its tail is drawn 1.9% wider to
* keep both tails equal when the input common mode is off vcm.
XMTA   tail_a   ib      vss      vss  sky130_fd_pr__nfet_01v8 W=8    L=16   ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 2 nA tail, area for 1% match at 50 mV off vcm
XMTB   tail_b   ib      vss      vss  sky130_fd_pr__nfet_01v8 W=8.15 L=16   ad=2.364  as=2.364  pd=16.88  ps=16.88  $ 2 nA tail, 1.9% wider for its lower drain
XM1    load     inp     tail_a   vss  sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 nA at the trip, gm/ID 27, 32 um2 for 0.6 mV sigma VT, drain as narrow as before
XM2    first    thp     tail_a   vss  sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 nA at the trip, gm/ID 27, 32 um2 for 0.6 mV sigma VT, drain as narrow as before
XM3    first    inn     tail_b   vss  sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 nA at the trip, gm/ID 27, 32 um2 for 0.6 mV sigma VT, drain as narrow as before
XM4    load     thn     tail_b   vss  sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 nA at the trip, gm/ID 27, 32 um2 for 0.6 mV sigma VT, drain as narrow as before

* ------------------------------------------------------------------------------
* Load mirror
* ------------------------------------------------------------------------------

XMP1   load     load    vdd      vdd  sky130_fd_pr__pfet_01v8 W=12   L=15   ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 2 nA, gm/ID 18, area for 0.8 mV input-referred
XMP2   first    load    vdd      vdd  sky130_fd_pr__pfet_01v8 W=12   L=15   ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 2 nA, gm/ID 18, area for 0.8 mV input-referred

* ------------------------------------------------------------------------------
* Falling-side hysteresis
* ------------------------------------------------------------------------------

* While out is high, a fifth of one tail is drawn from the diode side,
* so the release point sits near 2 n phi_t / 5 (about 15 mV) below the
* threshold. The long switch keeps its leakage far below this current at
* 70 C, which keeps the rising trip point clean.
XMS    load     out     hyst     vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch, long L for leakage
XMH    hyst     ib      vss      vss  sky130_fd_pr__nfet_01v8 W=2    L=16   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.44 nA, narrow-width loss, a fifth of a tail

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

XM5    second   first   vdd      vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=6    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 2 nA at the load VSG, 10 fF on first
XM6    second   ib      vss      vss  sky130_fd_pr__nfet_01v8 W=8    L=16   ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 2 nA sink

* ------------------------------------------------------------------------------
* Starved output buffer
* ------------------------------------------------------------------------------

* The pull-up limit is six copies of the reference diode rather than one
* wide device, because a narrow pfet_01v8 in weak inversion carries nearly
* as much as a wide one and W does not scale its current.
XMPL1  starve_p bias_p  vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=5    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.44 nA copy of the diode
XMPL2  starve_p bias_p  vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=5    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.44 nA copy of the diode
XMPL3  starve_p bias_p  vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=5    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.44 nA copy of the diode
XMPL4  starve_p bias_p  vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=5    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.44 nA copy of the diode
XMPL5  starve_p bias_p  vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=5    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.44 nA copy of the diode
XMPL6  starve_p bias_p  vdd      vdd  sky130_fd_pr__pfet_01v8 W=1    L=5    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.44 nA copy of the diode
XMPS   out      second  starve_p vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMNS   out      second  starve_n vss  sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch
XMNL   starve_n ib      vss      vss  sky130_fd_pr__nfet_01v8 W=6    L=8    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 2.9 nA limit, no static current

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_bias_p   bias_p   vss  3f
Cw_tail_a   tail_a   vss  4f
Cw_tail_b   tail_b   vss  4f
Cw_load     load     vss  6f
Cw_first    first    vss  5f
Cw_hyst     hyst     vss  2f
Cw_second   second   vss  4f
Cw_starve_p starve_p vss  2f
Cw_starve_n starve_n vss  2f

.ends comparator
