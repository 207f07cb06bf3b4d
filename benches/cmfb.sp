rathmo common-mode loop gain
* ------------------------------------------------------------------------------
* cmfb.sp : loop gain of both common-mode loops at F = 0, 16, 31
* ------------------------------------------------------------------------------

* Each loop is opened at the inputs of its cmfb: a huge inductor keeps the DC
* path and a huge capacitor injects the test signal as common mode. Copy A
* opens the output loop and drives a full section, as S1 and S2 do. Copy B
* opens the internal loop and drives the comparator, as S3 does.

.include $ROOT/cells/bpf_core.spice
.include $ROOT/cells/bpf_section.spice
.include $ROOT/cells/bias.spice

Vdd  vdd 0 {vdd}
Vref aux 0 {vdd}
Biref aux iref i={10n*(temper+273.15)/300.15}
Vinj inj 0 dc 0 ac 1

* trim code, G = 16, F = 0, 16 or 31 from the low bits and f4
Vf0 f0 0 {vdd*fbit0}
Vf1 f1 0 {vdd*fbit0}
Vf2 f2 0 {vdd*fbit0}
Vf3 f3 0 {vdd*fbit0}
Vf4 f4 0 {vdd*fbit4}
.param fbit0=0 fbit4=0
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 {vdd}
Xbias iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3 ibc vcm vdd 0 bias

* copy A, output loop open
Vcma ina 0 0
Bapa apa 0 v=v(vcm)
Bana ana 0 v=v(vcm)
XcoreA apa ana oap oan iap ian vcoa vcia ibf1 ibg1 ibwa vdd 0 bpf_core
XcmoA  sap san vcm vcoa ibf1 vdd 0 cmfb
XcmiA  iap ian vcm vcia ibf1 vdd 0 cmfb
LoA oap sap 1e18
LnA oan san 1e18
CoA sap inj 1
CnA san inj 1
XnextA oap oan nap nan vcm ibf3 ibg3 ibwn vdd 0 bpf_section

* copy B, internal loop open
Bbpa bpa 0 v=v(vcm)
Bbna bna 0 v=v(vcm)
XcoreB bpa bna obp obn ibp ibn vcob vcib ibf2 ibg2 ibwb vdd 0 bpf_core
XcmoB  obp obn vcm vcob ibf2 vdd 0 cmfb
XcmiB  sbp sbn vcm vcib ibf2 vdd 0 cmfb
LoB ibp sbp 1e18
LnB ibn sbn 1e18
CoB sbp inj 1
CnB sbn inj 1
Bthp thp 0 v=v(vcm)+0.1
Bthn thn 0 v=v(vcm)-0.1
XcompB obp obn thp thn sense ibc vdd 0 comparator
Xload sense 0 0 vdd vdd senseb sky130_fd_sc_hd__inv_1

.option gmin=1e-15

.control
set num_threads=1
let worst = 1000
let count = 0
foreach code 0 16 31
  if $code = 16
    alterparam fbit4=1
    reset
  end
  if $code = 31
    alterparam fbit0=1
    reset
  end
  ac dec 40 1 10meg
  let loopa = -(v(oap)+v(oan))/(v(sap)+v(san))
  let loopb = -(v(ibp)+v(ibn))/(v(sbp)+v(sbn))
  let maga = mag(loopa)
  let magb = mag(loopb)
  let pha = 180/pi*cph(loopa)
  let phb = 180/pi*cph(loopb)
  meas ac ugfa when maga=1 fall=1
  meas ac ugfb when magb=1 fall=1
  meas ac phasea find pha at=ugfa
  meas ac phaseb find phb at=ugfb
  let pma = 180 + phasea
  let pmb = 180 + phaseb
  echo "code $code output loop ugf $&ugfa Hz pm $&pma, internal loop ugf $&ugfb Hz pm $&pmb"
  if pma < worst
    let worst = pma
  end
  if pmb < worst
    let worst = pmb
  end
  let count = count + 2
end
let pm_min_deg = worst
let loops = count
echo "loops_measured = $&loops"
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
