* ------------------------------------------------------------------------------
* bias.spice : trim DACs, current mirrors and common-mode reference
* ------------------------------------------------------------------------------

.subckt bias iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3
+ ibw1 ibw2 ibw3 ibc ibt ifs pw ibwr vcm vdd vss

* ------------------------------------------------------------------------------
* Iref mirror
* ------------------------------------------------------------------------------

* Every NMOS mirror device has W >= 7 and L >= 8, inside one model bin, and
* every PMOS ratio is a count of equal stacks or an L ratio. Ratios across
* bins or stack depths are off by 10 to 60% in this kit.

* All sinks share vcas, so each bottom device sees the drain voltage of its
* reference and the ratios do not move with supply.
XMNR       zr        iref   vss       vss  sky130_fd_pr__nfet_01v8 W=28    L=8   ad=8.12   as=8.12   pd=56.58  ps=56.58 $ Iref, gm/ID 26
XMCR       iref      vcas   zr        vss  sky130_fd_pr__nfet_01v8 W=40    L=2   ad=11.6   as=11.6   pd=80.58  ps=80.58 $ cascode, 0.5 nA per square
XMNF       zf        iref   vss       vss  sky130_fd_pr__nfet_01v8 W=19.85 L=8   ad=5.757  as=5.757  pd=40.28  ps=40.28 $ 0.709 Iref, base of If
XMCF       pf        vcas   zf        vss  sky130_fd_pr__nfet_01v8 W=30.7  L=2   ad=8.903  as=8.903  pd=61.98  ps=61.98
XMNC       zc        iref   vss       vss  sky130_fd_pr__nfet_01v8 W=14    L=8   ad=4.06   as=4.06   pd=28.58  ps=28.58 $ Iref/2 for ibc
XMCC       pr        vcas   zc        vss  sky130_fd_pr__nfet_01v8 W=20    L=2   ad=5.8    as=5.8    pd=40.58  ps=40.58
XMNU       zu        iref   vss       vss  sky130_fd_pr__nfet_01v8 W=8.55  L=20  ad=2.48   as=2.48   pd=17.68  ps=17.68 $ 0.122 Iref, so the f0 DAC unit scales with its base
XMCU       pu        vcas   zu        vss  sky130_fd_pr__nfet_01v8 W=4.9   L=2   ad=1.421  as=1.421  pd=10.38  ps=10.38

* ------------------------------------------------------------------------------
* f0 trim and If outputs
* ------------------------------------------------------------------------------

* Each If copy is two stacks and the master is two stacks, so a single stack
* gives the gm servo If/2.
XMPFA_0    mpfa_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If master, gm/ID 9, 160 um2 a stack for 0.55% copy sigma
XMPFA_1    mpfa_2    pf     mpfa_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFA_2    mpfa_3    pf     mpfa_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFA_3    pf        pf     mpfa_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPFB_0    mpfb_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFB_1    mpfb_2    pf     mpfb_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFB_2    mpfb_3    pf     mpfb_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFB_3    pf        pf     mpfb_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

* If/2 to If/8: one copy into a four-unit NMOS diode, one unit back through a
* PMOS diode stack, and one stack to each section
XMPFH_0    mpfh_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If/2 into the divider
XMPFH_1    mpfh_2    pf     mpfh_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFH_2    mpfh_3    pf     mpfh_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFH_3    nf4       pf     mpfh_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMNF4_0    nf4       nf4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58 $ diode, four units
XMNF4_1    nf4       nf4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNF4_2    nf4       nf4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNF4_3    nf4       nf4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNFQ      pfq       nf4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58 $ one unit, a quarter of the copy

XMPFQ_0    mpfq_1    pfq    vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode stack of the quarter current
XMPFQ_1    mpfq_2    pfq    mpfq_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ_2    mpfq_3    pfq    mpfq_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ_3    pfq       pfq    mpfq_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPFQ1_0   mpfq1_1   pfq    vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ1_1   mpfq1_2   pfq    mpfq1_1   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ1_2   mpfq1_3   pfq    mpfq1_2   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ1_3   ibf1      pfq    mpfq1_3   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPFQ2_0   mpfq2_1   pfq    vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ2_1   mpfq2_2   pfq    mpfq2_1   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ2_2   mpfq2_3   pfq    mpfq2_2   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ2_3   ibf2      pfq    mpfq2_3   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPFQ3_0   mpfq3_1   pfq    vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ3_1   mpfq3_2   pfq    mpfq3_1   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ3_2   mpfq3_3   pfq    mpfq3_2   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFQ3_3   ibf3      pfq    mpfq3_3   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPNA_0    mpna_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If into the gain reference
XMPNA_1    mpna_2    pf     mpna_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNA_2    mpna_3    pf     mpna_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNA_3    nf        pf     mpna_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPNB_0    mpnb_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNB_1    mpnb_2    pf     mpnb_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNB_2    mpnb_3    pf     mpnb_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNB_3    nf        pf     mpnb_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPS_0     mps_1     pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If/2 into the gm servo
XMPS_1     mps_2     pf     mps_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPS_2     mps_3     pf     mps_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPS_3     ifs        pf     mps_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XDACF      uf        df     f0 f1 f2 f3 f4 vdd vss trim_dac
XMCDF      pf        vcas   df        vss  sky130_fd_pr__nfet_01v8 W=30.3  L=2   ad=8.787  as=8.787  pd=61.18  ps=61.18 $ holds the DAC drains near zr

* ------------------------------------------------------------------------------
* Gain trim and Ig outputs
* ------------------------------------------------------------------------------

XMNN       zn        nf     vss       vss  sky130_fd_pr__nfet_01v8 W=28    L=8   ad=8.12   as=8.12   pd=56.58  ps=56.58 $ If from XMPN
XMCN       nf        vcas   zn        vss  sky130_fd_pr__nfet_01v8 W=40    L=2   ad=11.6   as=11.6   pd=80.58  ps=80.58
XMNG       zg        nf     vss       vss  sky130_fd_pr__nfet_01v8 W=23.654 L=8   ad=6.860  as=6.860  pd=47.89  ps=47.89 $ 0.8448 If, base of Ig
XMCG       pg        vcas   zg        vss  sky130_fd_pr__nfet_01v8 W=35.8  L=2   ad=10.38  as=10.38  pd=72.18  ps=72.18
XMNV       zv        nf     vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58 $ 0.1 If
XMCV       pv        vcas   zv        vss  sky130_fd_pr__nfet_01v8 W=4     L=2   ad=1.16   as=1.16   pd=8.58   ps=8.58

XMPG_0     mpg_1     pg     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Ig, gm/ID 9, 160 um2 a stack for 0.55% copy sigma
XMPG_1     mpg_2     pg     mpg_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG_2     mpg_3     pg     mpg_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG_3     pg        pg     mpg_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Ig to Ig/4: one copy into a four-unit NMOS diode, one unit back through a
* PMOS diode stack, and one stack to each section
XMPGH_0    mpgh_1    pg     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Ig into the divider
XMPGH_1    mpgh_2    pg     mpgh_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGH_2    mpgh_3    pg     mpgh_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGH_3    ng4       pg     mpgh_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMNG4_0    ng4       ng4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58 $ diode, four units
XMNG4_1    ng4       ng4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNG4_2    ng4       ng4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNG4_3    ng4       ng4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58
XMNGQ      pgq       ng4    vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20  ad=2.03   as=2.03   pd=14.58  ps=14.58 $ one unit, a quarter of the copy

XMPGQ_0    mpgq_1    pgq    vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode stack of the quarter current
XMPGQ_1    mpgq_2    pgq    mpgq_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ_2    mpgq_3    pgq    mpgq_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ_3    pgq       pgq    mpgq_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPGQ1_0   mpgq1_1   pgq    vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ1_1   mpgq1_2   pgq    mpgq1_1   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ1_2   mpgq1_3   pgq    mpgq1_2   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ1_3   ibg1      pgq    mpgq1_3   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPGQ2_0   mpgq2_1   pgq    vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ2_1   mpgq2_2   pgq    mpgq2_1   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ2_2   mpgq2_3   pgq    mpgq2_2   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ2_3   ibg2      pgq    mpgq2_3   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPGQ3_0   mpgq3_1   pgq    vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ3_1   mpgq3_2   pgq    mpgq3_1   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ3_2   mpgq3_3   pgq    mpgq3_2   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPGQ3_3   ibg3      pgq    mpgq3_3   vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XDACG      ug        dg     g0 g1 g2 g3 g4 vdd vss trim_dac
XMCDG      pg        vcas   dg        vss  sky130_fd_pr__nfet_01v8 W=9.2   L=2   ad=2.668  as=2.668  pd=18.98  ps=18.98

* ------------------------------------------------------------------------------
* ibw outputs, set by the gm servo
* ------------------------------------------------------------------------------


XMPW_0     mpw_1     pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ ibw master, one unit of the servo chain
XMPW_1     mpw_2     pw     mpw_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW_2     mpw_3     pw     mpw_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW_3     pw        pw     mpw_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPW1_0    mpw1_1    pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW1_1    mpw1_2    pw     mpw1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW1_2    mpw1_3    pw     mpw1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW1_3    ibw1      pw     mpw1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPW2_0    mpw2_1    pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW2_1    mpw2_2    pw     mpw2_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW2_2    mpw2_3    pw     mpw2_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW2_3    ibw2      pw     mpw2_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPW3_0    mpw3_1    pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW3_1    mpw3_2    pw     mpw3_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW3_2    mpw3_3    pw     mpw3_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW3_3    ibw3      pw     mpw3_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPWR_0    mpwr_1    pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ fourth copy, into the replica chain
XMPWR_1    mpwr_2    pw     mpwr_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPWR_2    mpwr_3    pw     mpwr_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPWR_3    ibwr      pw     mpwr_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Comparator and test buffer bias
* ------------------------------------------------------------------------------

XMPR_0     mpr_1     pr     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Iref/2
XMPR_1     mpr_2     pr     mpr_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPR_2     mpr_3     pr     mpr_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPR_3     pr        pr     mpr_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPC1_0    mpc1_1    pr     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ two stacks give Iref
XMPC1_1    mpc1_2    pr     mpc1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC1_2    mpc1_3    pr     mpc1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC1_3    ibc       pr     mpc1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPC2_0    mpc2_1    pr     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC2_1    mpc2_2    pr     mpc2_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC2_2    mpc2_3    pr     mpc2_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC2_3    ibc       pr     mpc2_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

* The test buffer gates this copy at its own diode, so with ten low its drain
* rests at vdd and it carries nothing.
XMPT_0     mpt_1     pr     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Iref/2 to the test buffer
XMPT_1     mpt_2     pr     mpt_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPT_2     mpt_3     pr     mpt_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPT_3     ibt       pr     mpt_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* DAC units, vcm and vcas
* ------------------------------------------------------------------------------

* Two L = 8 diode stacks at 0.1 Iref give 0.02 Iref in each L = 20 copy, and
* the f0 DAC unit of L = 13.64 copies 0.0357 Iref, one step of its law.
XMPU0_0    mpu0_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 0.05 Iref, gm/ID 17
XMPU0_1    mpu0_2    pu     mpu0_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU0_2    mpu0_3    pu     mpu0_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU0_3    pu        pu     mpu0_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPU1_0    mpu1_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU1_1    mpu1_2    pu     mpu1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU1_2    mpu1_3    pu     mpu1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU1_3    pu        pu     mpu1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPUF_0    mpuf_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.64 ad=0.58   as=0.58   pd=4.58   ps=4.58 $ f0 DAC unit; the step spans process and mismatch with 4 codes spare
XMPUF_1    mpuf_2    pu     mpuf_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.64 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUF_2    mpuf_3    pu     mpuf_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.64 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUF_3    uf        pu     mpuf_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.64 ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPUM_0    mpum_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ vcm current
XMPUM_1    mpum_2    pu     mpum_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUM_2    mpum_3    pu     mpum_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUM_3    vcmi      pu     mpum_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPUC_0    mpuc_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ vcas current
XMPUC_1    mpuc_2    pu     mpuc_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUC_2    mpuc_3    pu     mpuc_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUC_3    vcas      pu     mpuc_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Eight L = 8 diode stacks at 0.1 If give 0.005 If in an L = 20 copy, and the
* gain DAC unit of L = 11.4 copies 0.00878 If, one step of its law.
XMPV0_0    mpv0_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 0.0125 If, gm/ID 19
XMPV0_1    mpv0_2    pv     mpv0_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV0_2    mpv0_3    pv     mpv0_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV0_3    pv        pv     mpv0_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPV1_0    mpv1_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV1_1    mpv1_2    pv     mpv1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV1_2    mpv1_3    pv     mpv1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV1_3    pv        pv     mpv1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPV2_0    mpv2_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV2_1    mpv2_2    pv     mpv2_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV2_2    mpv2_3    pv     mpv2_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV2_3    pv        pv     mpv2_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPV3_0    mpv3_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV3_1    mpv3_2    pv     mpv3_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV3_2    mpv3_3    pv     mpv3_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV3_3    pv        pv     mpv3_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPV4_0    mpv4_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV4_1    mpv4_2    pv     mpv4_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV4_2    mpv4_3    pv     mpv4_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV4_3    pv        pv     mpv4_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPV5_0    mpv5_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV5_1    mpv5_2    pv     mpv5_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV5_2    mpv5_3    pv     mpv5_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV5_3    pv        pv     mpv5_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPV6_0    mpv6_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV6_1    mpv6_2    pv     mpv6_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV6_2    mpv6_3    pv     mpv6_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV6_3    pv        pv     mpv6_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPV7_0    mpv7_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV7_1    mpv7_2    pv     mpv7_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV7_2    mpv7_3    pv     mpv7_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV7_3    pv        pv     mpv7_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPVG_0    mpvg_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=11.4  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ gain DAC unit; the step spans the gain's mismatch with 4 codes spare
XMPVG_1    mpvg_2    pv     mpvg_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=11.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPVG_2    mpvg_3    pv     mpvg_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=11.4  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPVG_3    ug        pv     mpvg_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=11.4  ad=0.58   as=0.58   pd=4.58   ps=4.58

* internal vcm reference, n-well on vdd
XMVCM      vss       vss    vcmi      vdd  sky130_fd_pr__pfet_01v8 W=10    L=1   ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 0.2 nA, gm/ID 30

* vcm buffer and its 0.05 Iref bias
XMPUB_0    mpub_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 0.05 Iref, L = 8 copy of the pu diodes
XMPUB_1    mpub_2    pu     mpub_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUB_2    mpub_3    pu     mpub_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUB_3    ibv       pu     mpub_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8   ad=0.58   as=0.58   pd=4.58   ps=4.58
Xvcmbuf    vcmi      vcm    ibv       vdd  vss  vcm_buffer

XMVC_0     mvc_1     vcas   vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58 $ 0.2 nA, sets zr near 0.12 V
XMVC_1     mvc_2     vcas   mvc_1     vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_2     mvc_3     vcas   mvc_2     vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_3     mvc_4     vcas   mvc_3     vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_4     mvc_5     vcas   mvc_4     vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_5     mvc_6     vcas   mvc_5     vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_6     mvc_7     vcas   mvc_6     vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_7     mvc_8     vcas   mvc_7     vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_8     mvc_9     vcas   mvc_8     vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_9     vcas      vcas   mvc_9     vss  sky130_fd_pr__nfet_01v8 W=1     L=20  ad=0.29   as=0.29   pd=2.58   ps=2.58

* vcas has no current until the cascodes conduct, so the bias can rest at zero.
* XMST lifts vcas from iref in that state and is reverse biased in operation.
XMST       vdd       iref   vcas      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=20  ad=0.145  as=0.145  pd=1.58   ps=1.58 $ start-up, VGS -0.1 V in operation

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Stack middle nodes are shared diffusion and carry no wire.
Cw_pf      pf       vss  8f
Cw_pg      pg       vss  8f
Cw_pr      pr       vss  4f
Cw_nf      nf       vss  4f
Cw_pu      pu       vss  6f
Cw_pv      pv       vss  6f
Cw_pw      pw       vss  6f
Cw_ibwr    ibwr     vss  4f
Cw_ifs     ifs      vss  4f
Cw_vcmi    vcmi     vss  4f
Cw_ibv     ibv      vss  3f
Cw_vcas    vcas     vss  10f
Cw_uf      uf       vss  4f
Cw_ug      ug       vss  4f
Cw_df      df       vss  4f
Cw_dg      dg       vss  4f
Cw_zr      zr       vss  2f
Cw_zf      zf       vss  2f
Cw_zc      zc       vss  2f
Cw_zu      zu       vss  2f
Cw_zn      zn       vss  2f
Cw_zg      zg       vss  2f
Cw_zv      zv       vss  2f

.ends bias
