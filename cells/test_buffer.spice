* ------------------------------------------------------------------------------
* test_buffer.spice : S3 output followers for the trim pins
* ------------------------------------------------------------------------------

.subckt test_buffer inp inn outp outn en ib vdd vss

* ------------------------------------------------------------------------------
* Enable and bias
* ------------------------------------------------------------------------------

* With en low XNS opens the bias copy, so its PMOS in bias rests with the drain
* at vdd, and XPUP, XPUN hold both output gates at vdd. The outputs float and
* the inputs see gates only. No inverter is needed.
XNS        ib        en        nb        vss  sky130_fd_pr__nfet_01v8 W=1     L=2   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch, long L for leakage
XNB        nb        nb        vss       vss  sky130_fd_pr__nfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ Iref/2 diode, the unit of the tails and sinks

* ------------------------------------------------------------------------------
* Follower on the positive side
* ------------------------------------------------------------------------------

XNTP       tailp     nb        vss       vss  sky130_fd_pr__nfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ Iref/2 tail, sets the bandwidth with XCCP
XN1P       d1p       outp      tailp     vss  sky130_fd_pr__nfet_01v8 W=2     L=4   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 12 fF on S3, gm/gds 200 at 2.5 nA
XN2P       gp        inp       tailp     vss  sky130_fd_pr__nfet_01v8 W=2     L=4   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 12 fF on S3, gm/gds 200 at 2.5 nA
XP1P       d1p       d1p       vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=4   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ load, L = 4 for first-stage gain
XP2P       gp        d1p       vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=4   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ load, L = 4 for first-stage gain
XPUP       gp        en        vdd       vdd  sky130_fd_pr__pfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ output off with en low
XPOP       outp      gp        vdd       vdd  sky130_fd_pr__pfet_01v8 W=16    L=1   ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 80 to 95 nA into the tester at gm/ID 19, wide so gp stays 0.3 V above the tail at ss
XNKP       outp      nb        vss       vss  sky130_fd_pr__nfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ Iref/2 sink, holds the output without a tester
XCCP1      outp      gp        sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ Miller, 3 x 1 pF for a 4.8 kHz closed-loop edge without peaking
XCCP2      outp      gp        sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCCP3      outp      gp        sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* ------------------------------------------------------------------------------
* Follower on the negative side
* ------------------------------------------------------------------------------

XNTN       tailn     nb        vss       vss  sky130_fd_pr__nfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as the positive side
XN1N       d1n       outn      tailn     vss  sky130_fd_pr__nfet_01v8 W=2     L=4   ad=0.58   as=0.58   pd=4.58   ps=4.58
XN2N       gn        inn       tailn     vss  sky130_fd_pr__nfet_01v8 W=2     L=4   ad=0.58   as=0.58   pd=4.58   ps=4.58
XP1N       d1n       d1n       vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=4   ad=0.58   as=0.58   pd=4.58   ps=4.58
XP2N       gn        d1n       vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=4   ad=0.58   as=0.58   pd=4.58   ps=4.58
XPUN       gn        en        vdd       vdd  sky130_fd_pr__pfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XPON       outn      gn        vdd       vdd  sky130_fd_pr__pfet_01v8 W=16    L=1   ad=4.64   as=4.64   pd=32.58  ps=32.58
XNKN       outn      nb        vss       vss  sky130_fd_pr__nfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XCCN1      outn      gn        sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCCN2      outn      gn        sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCCN3      outn      gn        sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_nb      nb       vss  4f
Cw_tailp   tailp    vss  2f
Cw_tailn   tailn    vss  2f
Cw_d1p     d1p      vss  2f
Cw_d1n     d1n      vss  2f
Cw_gp      gp       vss  4f
Cw_gn      gn       vss  4f
Cw_outp    outp     vss  10f
Cw_outn    outn     vss  10f

.ends test_buffer
