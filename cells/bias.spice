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
XMNR       zr        iref   vss       vss  sky130_fd_pr__nfet_01v8 W=28    L=8     ad=8.12   as=8.12   pd=56.58  ps=56.58 $ Iref, gm/ID 26
XMCR       iref      vcas   zr        vss  sky130_fd_pr__nfet_01v8 W=40    L=2     ad=11.6   as=11.6   pd=80.58  ps=80.58 $ cascode, 0.5 nA per square
XMNF       zf        iref   vss       vss  sky130_fd_pr__nfet_01v8 W=11.85 L=20    ad=3.436  as=3.436  pd=24.28  ps=24.28 $ base of the If master, 0.709 Iref / 4, at the density of XMNR
XMCF       pf        vcas   zf        vss  sky130_fd_pr__nfet_01v8 W=7.1   L=2     ad=2.059  as=2.059  pd=14.78  ps=14.78
XMNC       zc        iref   vss       vss  sky130_fd_pr__nfet_01v8 W=13.48 L=16    ad=3.909  as=3.909  pd=27.54  ps=27.54 $ Iref/4 into the pr master, W/L a quarter of XMNR
XMCC       pr        vcas   zc        vss  sky130_fd_pr__nfet_01v8 W=10    L=2     ad=2.9    as=2.9    pd=20.58  ps=20.58
XMNU       zu        iref   vss       vss  sky130_fd_pr__nfet_01v8 W=8.55  L=20    ad=2.479  as=2.479  pd=17.68  ps=17.68 $ 0.127 Iref into the pu diodes
XMCU       pu        vcas   zu        vss  sky130_fd_pr__nfet_01v8 W=4.9   L=2     ad=1.421  as=1.421  pd=10.38  ps=10.38

* ------------------------------------------------------------------------------
* f0 trim and If outputs
* ------------------------------------------------------------------------------

* The master is two stacks and carries If/4, so each single stack is If/8.
* If/4 is the lowest master current whose base XMNF stays one device of
* W >= 7 at the density of XMNR.
XMPFA_0    mpfa_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If master, gm/ID 16, 160 um2 a stack for 1.0% copy sigma
XMPFA_1    mpfa_2    pf     mpfa_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFA_2    mpfa_3    pf     mpfa_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFA_3    pf        pf     mpfa_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPFB_0    mpfb_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFB_1    mpfb_2    pf     mpfb_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFB_2    mpfb_3    pf     mpfb_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPFB_3    pf        pf     mpfb_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPF1_0    mpf1_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If/8 to S1
XMPF1_1    mpf1_2    pf     mpf1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPF1_2    mpf1_3    pf     mpf1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPF1_3    ibf1      pf     mpf1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPF2_0    mpf2_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If/8 to S2
XMPF2_1    mpf2_2    pf     mpf2_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPF2_2    mpf2_3    pf     mpf2_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPF2_3    ibf2      pf     mpf2_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPF3_0    mpf3_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If/8 to S3
XMPF3_1    mpf3_2    pf     mpf3_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPF3_2    mpf3_3    pf     mpf3_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPF3_3    ibf3      pf     mpf3_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPSA_0    mpsa_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If/4 to the gm servo, two stacks
XMPSA_1    mpsa_2    pf     mpsa_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPSA_2    mpsa_3    pf     mpsa_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPSA_3    ifs       pf     mpsa_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPSB_0    mpsb_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPSB_1    mpsb_2    pf     mpsb_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPSB_2    mpsb_3    pf     mpsb_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPSB_3    ifs       pf     mpsb_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

* The gain reference takes two stacks rather than one, which holds the
* mismatch of Ig/If at 1.3% sigma instead of 1.9%.
XMPNA_0    mpna_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ If/4 into the gain reference, two stacks
XMPNA_1    mpna_2    pf     mpna_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNA_2    mpna_3    pf     mpna_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNA_3    nf        pf     mpna_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPNB_0    mpnb_1    pf     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNB_1    mpnb_2    pf     mpnb_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNB_2    mpnb_3    pf     mpnb_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPNB_3    nf        pf     mpnb_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XDACF      uf        df     f0 f1 f2 f3 f4 vdd vss trim_dac
XMCDF      pf        vcas   df        vss  sky130_fd_pr__nfet_01v8 W=7.6   L=2     ad=2.204  as=2.204  pd=15.78  ps=15.78 $ holds the DAC drains near zr at mid code

* ------------------------------------------------------------------------------
* Gain trim and Ig outputs
* ------------------------------------------------------------------------------

XMNN       zn        nf     vss       vss  sky130_fd_pr__nfet_01v8 W=28    L=8     ad=8.12   as=8.12   pd=56.58  ps=56.58 $ If/4 from XMPNA and XMPNB
XMCN       nf        vcas   zn        vss  sky130_fd_pr__nfet_01v8 W=40    L=2     ad=11.6   as=11.6   pd=80.58  ps=80.58
XMNG       zg        nf     vss       vss  sky130_fd_pr__nfet_01v8 W=20.10 L=8     ad=5.823  as=5.823  pd=41.32  ps=41.32 $ base of the Ig master, 0.718 If / 4
XMCG       pg        vcas   zg        vss  sky130_fd_pr__nfet_01v8 W=33.8  L=2     ad=9.802  as=9.802  pd=68.18  ps=68.18
XMNV       zv        nf     vss       vss  sky130_fd_pr__nfet_01v8 W=7     L=20    ad=2.03   as=2.03   pd=14.58  ps=14.58 $ 0.026 If into the pv diodes
XMCV       pv        vcas   zv        vss  sky130_fd_pr__nfet_01v8 W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58

* The master is one stack and carries Ig/4, the current of each output. At
* Ig/8 the gain DAC's LSB at F = 0 and 70 C would fall to about 9 pA, and the
* 1 pA that its off switches leak would exceed 0.1 LSB.
XMPG_0     mpg_1     pg     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Ig master, gm/ID 15, 160 um2 a stack for 1.0% copy sigma
XMPG_1     mpg_2     pg     mpg_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG_2     mpg_3     pg     mpg_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG_3     pg        pg     mpg_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPG1_0    mpg1_1    pg     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Ig/4 to S1
XMPG1_1    mpg1_2    pg     mpg1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG1_2    mpg1_3    pg     mpg1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG1_3    ibg1      pg     mpg1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPG2_0    mpg2_1    pg     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Ig/4 to S2
XMPG2_1    mpg2_2    pg     mpg2_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG2_2    mpg2_3    pg     mpg2_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG2_3    ibg2      pg     mpg2_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPG3_0    mpg3_1    pg     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Ig/4 to S3
XMPG3_1    mpg3_2    pg     mpg3_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG3_2    mpg3_3    pg     mpg3_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPG3_3    ibg3      pg     mpg3_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XDACG      ug        dg     g0 g1 g2 g3 g4 vdd vss trim_dac
XMCDG      pg        vcas   dg        vss  sky130_fd_pr__nfet_01v8 W=7     L=2     ad=2.03   as=2.03   pd=14.58  ps=14.58 $ smallest width in the cascode bin

* ------------------------------------------------------------------------------
* ibw outputs, set by the gm servo
* ------------------------------------------------------------------------------

XMPW_0     mpw_1     pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ ibw master, one unit of the servo chain, gm/ID 16
XMPW_1     mpw_2     pw     mpw_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW_2     mpw_3     pw     mpw_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW_3     pw        pw     mpw_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPW1_0    mpw1_1    pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW1_1    mpw1_2    pw     mpw1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW1_2    mpw1_3    pw     mpw1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW1_3    ibw1      pw     mpw1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPW2_0    mpw2_1    pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW2_1    mpw2_2    pw     mpw2_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW2_2    mpw2_3    pw     mpw2_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW2_3    ibw2      pw     mpw2_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPW3_0    mpw3_1    pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW3_1    mpw3_2    pw     mpw3_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW3_2    mpw3_3    pw     mpw3_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPW3_3    ibw3      pw     mpw3_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPWR_0    mpwr_1    pw     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ fourth copy, into the replica chain
XMPWR_1    mpwr_2    pw     mpwr_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPWR_2    mpwr_3    pw     mpwr_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPWR_3    ibwr      pw     mpwr_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Comparator and test buffer bias
* ------------------------------------------------------------------------------

XMPR_0     mpr_1     pr     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Iref/4 master, gm/ID 15
XMPR_1     mpr_2     pr     mpr_1     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPR_2     mpr_3     pr     mpr_2     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPR_3     pr        pr     mpr_3     vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPC1_0    mpc1_1    pr     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ two stacks give Iref/2
XMPC1_1    mpc1_2    pr     mpc1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC1_2    mpc1_3    pr     mpc1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC1_3    ibc       pr     mpc1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPC2_0    mpc2_1    pr     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC2_1    mpc2_2    pr     mpc2_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC2_2    mpc2_3    pr     mpc2_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC2_3    ibc       pr     mpc2_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

* The test buffer gates this copy at its own diode, so with ten low its drain
* rests at vdd and it carries nothing.
XMPT1_0    mpt1_1    pr     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ Iref/2 to the test buffer, two stacks
XMPT1_1    mpt1_2    pr     mpt1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPT1_2    mpt1_3    pr     mpt1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPT1_3    ibt       pr     mpt1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPT2_0    mpt2_1    pr     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPT2_1    mpt2_2    pr     mpt2_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPT2_2    mpt2_3    pr     mpt2_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPT2_3    ibt       pr     mpt2_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* DAC units, vcm and vcas
* ------------------------------------------------------------------------------

* Two L = 8 diode stacks at 0.063 Iref each give 0.025 Iref in an L = 20 copy.
* The L = 13.71 copy gives 0.037 Iref into the f0 DAC, whose diode is four
* units, so one step of the If master is a quarter of it.
XMPU0_0    mpu0_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 0.063 Iref, gm/ID 17
XMPU0_1    mpu0_2    pu     mpu0_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU0_2    mpu0_3    pu     mpu0_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU0_3    pu        pu     mpu0_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPU1_0    mpu1_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU1_1    mpu1_2    pu     mpu1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU1_2    mpu1_3    pu     mpu1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU1_3    pu        pu     mpu1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPUF_0    mpuf_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.71 ad=0.58   as=0.58   pd=4.58   ps=4.58 $ f0 DAC input, four steps; the step spans process and mismatch with 4 codes spare
XMPUF_1    mpuf_2    pu     mpuf_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.71 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUF_2    mpuf_3    pu     mpuf_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.71 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUF_3    uf        pu     mpuf_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.71 ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPUM_0    mpum_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ vcm current
XMPUM_1    mpum_2    pu     mpum_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUM_2    mpum_3    pu     mpum_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUM_3    vcmi      pu     mpum_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPUC_0    mpuc_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ vcas current
XMPUC_1    mpuc_2    pu     mpuc_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUC_2    mpuc_3    pu     mpuc_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUC_3    vcas      pu     mpuc_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=20    ad=0.58   as=0.58   pd=4.58   ps=4.58

* Two L = 8 diode stacks at 0.013 If each, and an L = 13.73 copy of
* 0.0074 If into the gain DAC, four steps of the Ig master.
XMPV0_0    mpv0_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 0.013 If, gm/ID 20
XMPV0_1    mpv0_2    pv     mpv0_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV0_2    mpv0_3    pv     mpv0_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV0_3    pv        pv     mpv0_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPV1_0    mpv1_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV1_1    mpv1_2    pv     mpv1_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV1_2    mpv1_3    pv     mpv1_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV1_3    pv        pv     mpv1_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58

XMPVG_0    mpvg_1    pv     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.73 ad=0.58   as=0.58   pd=4.58   ps=4.58 $ gain DAC input, four steps; the step spans the gain's mismatch with 4 codes spare
XMPVG_1    mpvg_2    pv     mpvg_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.73 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPVG_2    mpvg_3    pv     mpvg_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.73 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPVG_3    ug        pv     mpvg_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=13.73 ad=0.58   as=0.58   pd=4.58   ps=4.58

* internal vcm reference, n-well on vdd
XMVCM      vss       vss    vcmi      vdd  sky130_fd_pr__pfet_01v8 W=10    L=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ 0.25 nA, gm/ID 30

* vcm buffer and its bias
XMPUB_0    mpub_1    pu     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 0.063 Iref, L = 8 copy of the pu diodes
XMPUB_1    mpub_2    pu     mpub_1    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUB_2    mpub_3    pu     mpub_2    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPUB_3    ibv       pu     mpub_3    vdd  sky130_fd_pr__pfet_01v8 W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
Xvcmbuf    vcmi      vcm    ibv       vdd  vss  vcm_buffer

XMVC_0     mvc_1     vcas   vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ 0.25 nA, sets zr near 0.12 V
XMVC_1     mvc_2     vcas   mvc_1     vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_2     mvc_3     vcas   mvc_2     vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_3     mvc_4     vcas   mvc_3     vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_4     mvc_5     vcas   mvc_4     vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_5     mvc_6     vcas   mvc_5     vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_6     mvc_7     vcas   mvc_6     vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_7     mvc_8     vcas   mvc_7     vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_8     mvc_9     vcas   mvc_8     vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMVC_9     vcas      vcas   mvc_9     vss  sky130_fd_pr__nfet_01v8 W=1     L=20    ad=0.29   as=0.29   pd=2.58   ps=2.58

* vcas has no current until the cascodes conduct, so the bias can rest at zero.
* XMST lifts vcas from iref in that state and is reverse biased in operation.
XMST       vdd       iref   vcas      vss  sky130_fd_pr__nfet_01v8 W=0.5   L=20    ad=0.145  as=0.145  pd=1.58   ps=1.58 $ start-up, VGS -0.1 V in operation

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Stack middle nodes are shared diffusion and carry no wire.
Cw_pf      pf       vss  8f
Cw_pg      pg       vss  8f
Cw_pr      pr       vss  5f
Cw_nf      nf       vss  4f
Cw_pu      pu       vss  6f
Cw_pv      pv       vss  3f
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
