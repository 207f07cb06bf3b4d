* ------------------------------------------------------------------------------
* vcm_buffer.spice : class-AB follower for the vcm pin
* ------------------------------------------------------------------------------

.subckt vcm_buffer inp out ib vdd vss

* bias
XNB        ib        ib        vss       vss  sky130_fd_pr__nfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 0.5 nA from bias
XNT1       tail      ib        vss       vss  sky130_fd_pr__nfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ two units, 1 nA tail
XNT2       tail      ib        vss       vss  sky130_fd_pr__nfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XNR        pbias     ib        vss       vss  sky130_fd_pr__nfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 0.5 nA into the I0 master
XPB0       pbias     pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ master, five units
XPB1       pbias     pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB2       pbias     pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB3       pbias     pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPB4       pbias     pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XP00       s         pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ I0 = 0.6 nA, six units
XP01       s         pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XP02       s         pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XP03       s         pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XP04       s         pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58
XP05       s         pbias     vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=20  ad=0.58   as=0.58   pd=4.58   ps=4.58

* input stage
XN1        d1        out       tail      vss  sky130_fd_pr__nfet_01v8 W=8     L=4   ad=2.32   as=2.32   pd=16.58  ps=16.58 $ 0.4 mV sigma
XN2        op        inp       tail      vss  sky130_fd_pr__nfet_01v8 W=8     L=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
XP1        d1        d1        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=2   ad=0.58   as=0.58   pd=4.58   ps=4.58
XP2        op        d1        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=2   ad=0.58   as=0.58   pd=4.58   ps=4.58

* push-pull output
XMP0       out       op        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=2   ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 2 nA at rest, four units
XMP1       out       op        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=2   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP2       out       op        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=2   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP3       out       op        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=2   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC       dc        op        vdd       vdd  sky130_fd_pr__pfet_01v8 W=2     L=2   ad=0.58   as=0.58   pd=4.58   ps=4.58 $ 0.5 nA at rest, one unit
XND1       dc        dc        vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XNC1       s         dc        vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ takes the MP copy out of I0
XND2       s         s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ I0 less the MP copy, 0.1 nA at rest
XMN0       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ up to 20 I0 = 12 nA, twenty units
XMN1       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN2       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN3       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN4       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN5       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN6       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN7       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN8       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN9       out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN10      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN11      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN12      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN13      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN14      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN15      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN16      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN17      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN18      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN19      out       s         vss       vss  sky130_fd_pr__nfet_01v8 W=1     L=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* compensation
XCC out op sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF Miller

* wire loads
Cw_ib     ib     vss 3f
Cw_tail   tail   vss 2f
Cw_pbias  pbias  vss 3f
Cw_s      s      vss 3f
Cw_d1     d1     vss 2f
Cw_op     op     vss 4f
Cw_dc     dc     vss 2f
Cw_out    out    vss 5f

.ends vcm_buffer
