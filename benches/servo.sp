rathmo gm servo loop gain
* ------------------------------------------------------------------------------
* servo.sp : loop gain of the gm servo at F = 0 and 31
* ------------------------------------------------------------------------------

* The loop is opened where the fourth ibw copy of the bias leaves its PMOS
* drain, a high-impedance node. A huge inductor keeps the DC path into the
* replica chain and a huge capacitor takes the copy's AC current, while the
* test current is injected into the replica's ibw diode.

.include $ROOT/cells/bias.spice

Vdd  vdd 0 {vdd}
Vref aux 0 {vdd}
Biref aux iref i={10n*(temper+273.15)/300.15}

* trim code, G = 16, F = 0 or 31
Vf0 f0 0 {vdd*fbit}
Vf1 f1 0 {vdd*fbit}
Vf2 f2 0 {vdd*fbit}
Vf3 f3 0 {vdd*fbit}
Vf4 f4 0 {vdd*fbit}
.param fbit=0
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 {vdd}

* bias and servo, loop open between them
Xbias iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3 ibw1 ibw2 ibw3
+ ibc ibt ifs pw ibwr vcm vdd 0 bias
Xservo ifs pw iwr vcm vdd 0 gm_servo
Lbr  ibwr iwr 1e18
Vret ibwr ret 0
Cret ret  0   1
Iinj 0    iwr dc 0 ac 1

* sections and comparator as in the channel, inputs returned to the vcm pin
Rbp  inp vcm 10meg
Rbn  inn vcm 10meg
Cpp  inp 0 2p
Cpn  inn 0 2p
Xs1 inp inn o1p o1n vcm ibf1 ibg1 ibw1 vdd 0 bpf_section
Xs2 o1p o1n o2p o2n vcm ibf2 ibg2 ibw2 vdd 0 bpf_section
Xs3 o2p o2n o3p o3n vcm ibf3 ibg3 ibw3 vdd 0 bpf_section
Vthp thp vcm 0.1
Vthn vcm thn 0.1
Xcomp o3p o3n thp thn sense ibc vdd 0 comparator
Xload sense 0 0 vdd vdd senseb sky130_fd_sc_hd__inv_1

.option gmin=1e-15

.control
set num_threads=1
let worst = 1000
let count = 0
foreach code 0 31
  if $code = 31
    alterparam fbit=1
    reset
  end

  * the servo must be working before its loop is read
  op
  let tail = 4*@m.xservo.xmwaa_3.msky130_fd_pr__pfet_01v8[id]
  let drain = v(xservo.a) - v(xservo.sa)
  echo "code $code replica tail $&tail A, replica drain-source $&drain V"
  if tail < 0.5e-9
    echo "servo not working at code $code"
    quit 1
  end

  ac dec 40 0.01 1meg
  let loop = -i(vret)
  let magl = mag(loop)
  let phl = 180/pi*cph(loop)
  let ugf = 0
  let phase = 0
  meas ac ugf when magl=1 fall=1
  meas ac phase find phl at=ugf
  let dc_gain = magl[0]
  let pm = 180 + phase
  echo "code $code dc loop gain $&dc_gain ugf $&ugf Hz pm $&pm"
  if ugf = 0
    echo "no crossover at code $code"
    quit 1
  end
  if pm < worst
    let worst = pm
  end
  let count = count + 1
end
let pm_min_deg = worst
let loops = count
echo "loops_measured = $&loops"
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
