rathmo gm servo loop, headroom and operating windows
* ------------------------------------------------------------------------------
* servo.sp : gm servo loop, headroom and windows at F = 0 and 31
* ------------------------------------------------------------------------------

* The loop is opened where the fourth ibw copy of the bias leaves its PMOS
* drain, a high-impedance node. A huge inductor keeps the DC path into the
* replica chain and a huge capacitor takes the copy's AC current, while the
* test current is injected into the replica's ibw diode.

.include $ROOT/cells/bias.spice

Vdd    vdd    0 {vdd}
Vref   aux    0 {vdd}
Biref  aux    iref i={10n*(temper+273.15)/300.15}
Bkel   kelvin 0    v=temper+273.15
Vzero  zero   0    0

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

* bias and servo, loop open between them, each feed through an ammeter
Xbias iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3 ibw1b ibw2b ibw3b
+ ibc ibt ifs pw ibwr vcm vdd 0 bias
Xservo ifs pwin iwr vcm vdds 0 gm_servo
Vsup   vdd   vdds  0
Vpw    pw    pwin  0
Vibw1  ibw1b ibw1  0
Vibw2  ibw2b ibw2  0
Vibw3  ibw3b ibw3  0
Lbr    ibwr  iwr   1e18
Vret   ibwr  ret   0
Cret   ret   0     1
Iinj   0     iwr   dc 0 ac 1

* sections and comparator as in the channel, inputs returned to the vcm pin
Rbp  inp vcm 10meg
Rbn  inn vcm 10meg
Cpp  inp 0 2p
Cpn  inn 0 2p
Cpv  vcm 0 2p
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

* Devices meant to be saturated, each as the node pair across it: the replica
* pairs and tails, the fold and mirror copies, the output units, the chain's
* copy unit and the divider's current source. Stacks are read at their drain
* unit, since the units below it run near zero by design.
set highs = ( xservo.na xservo.nb xservo.sa xservo.sb xservo.spw xservo.snw )
set lows  = ( xservo.sa xservo.sb zero zero xservo.cx xservo.cy )
set highs = ( $highs xservo.mwaa_3 xservo.mwab_3 xservo.mwac_3 xservo.mwad_3 )
set lows  = ( $lows xservo.spw xservo.spw xservo.spw xservo.spw )
set highs = ( $highs xservo.mwba_3 xservo.mwbb_3 xservo.mwbc_3 xservo.mwbd_3 )
set lows  = ( $lows xservo.snw xservo.snw xservo.snw xservo.snw )
set highs = ( $highs xservo.mfac_3 xservo.mfbc_3 xservo.pbr xservo.mpda_3 xservo.mpdb_3 )
set lows  = ( $lows xservo.cy xservo.cx xservo.mc1_1 xservo.g xservo.g )
set highs = ( $highs xservo.cy xservo.cy xservo.cy xservo.cy pwin pwin pwin )
set lows  = ( $lows xservo.my0_3 xservo.my1_3 xservo.my2_3 xservo.my3_3 xservo.mo0_3 xservo.mo1_3 xservo.mo2_3 )

let worst_pm = 1000
let worst_gain = 1e9
let worst_vds = 1e9
let worst_leak = 0
let count = 0
let nodc = 0
set tails = ( xmwaa_3 xmwab_3 xmwac_3 xmwad_3 )
foreach code 0 31
  if $code = 31
    alterparam fbit=1
    reset
  end

  * operating point and headroom
  op

  * The inputs have no DC path but the 10 MOhm returns, so a DC solution
  * holds them on vcm. A transient fallback leaves them charging, and then
  * only the windows below, read from a settled transient, are printed.
  let residue = max(abs(v(inp) - v(vcm)), abs(v(inn) - v(vcm)))
  if residue > 1m
    echo "operating point at F = $code is not a DC solution"
    let nodc = 1
  else
    let ut = 8.617333e-5*v(kelvin)
    let index = 1
    foreach high $highs
      set position = "$&index"
      let vds = (v($high) - v($lows[$position]))/ut
      if vds < worst_vds
        let worst_vds = vds
        set narrow = "$high"
      end
      let index = index + 1
    end

    * start-up path against the output
    let output = i(vpw)
    let leak = abs(@m.xservo.xmss.msky130_fd_pr__nfet_01v8[id])
    let leak_ratio = leak/max(abs(output), 1e-15)
    if leak_ratio > worst_leak
      let worst_leak = leak_ratio
    end
    let output_na = output*1e9
    echo "output_f{$code}_na = $&output_na"
  end

  * replica tail, ibw copies and idle current from a settled transient
  save i(vibw1) i(vibw2) i(vibw3) i(vsup) i(vret)
  foreach name $tails
    save @m.xservo.{$name}.msky130_fd_pr__pfet_01v8[id]
  end
  tran 100u 6m 0 200u
  let tail = 0*time
  foreach name $tails
    let tail = tail + @m.xservo.{$name}.msky130_fd_pr__pfet_01v8[id]
  end
  let tail = abs(tail)
  let ibw = (i(vibw1) + i(vibw2) + i(vibw3))/3
  let tail_end = -1
  let ibw_end = -1
  let idle = 0
  meas tran tail_end avg tail from=3m to=6m
  meas tran ibw_end avg ibw from=3m to=6m
  meas tran idle avg i(vsup) from=3m to=6m
  if tail_end < 0 or idle = 0
    echo "servo windows at F = $code not measured"
    quit 1
  end
  let tail_na = tail_end*1e9
  let ibw_na = ibw_end*1e9
  let idle_na = idle*1e9
  echo "tail_f{$code}_na = $&tail_na"
  echo "ibw_f{$code}_na = $&ibw_na"
  echo "idle_f{$code}_na = $&idle_na"
  if nodc = 1
    continue
  end

  * loop gain
  ac dec 40 0.01 1meg
  let loop = -i(vret)
  let magl = mag(loop)
  let phl = 180/pi*cph(loop)
  let dc_gain = magl[0]
  if dc_gain < worst_gain
    let worst_gain = dc_gain
  end
  if dc_gain > 1
    let ugf = 0
    let phase = 0
    meas ac ugf when magl=1 fall=1
    meas ac phase find phl at=ugf
    if ugf = 0 or phase = 0
      echo "loop crossover at F = $code not measured"
      quit 1
    end
    let pm = 180 + phase
    echo "code $code dc loop gain $&dc_gain ugf $&ugf Hz pm $&pm"
    if pm < worst_pm
      let worst_pm = pm
    end
    let count = count + 1
  else
    echo "code $code dc loop gain $&dc_gain, no crossover"
    let worst_pm = 0
  end
end

* The headroom, loop and leak figures stand only on DC solutions.
if nodc = 1
  quit 0
end
echo "least headroom at $narrow"
let pm_min_deg = worst_pm
let loop_gain_min = worst_gain
let vds_min_ut = worst_vds
let leak_ratio_max = worst_leak
let loops = count
echo "loops_measured = $&loops"
echo "pm_min_deg = $&pm_min_deg"
echo "loop_gain_min = $&loop_gain_min"
echo "vds_min_ut = $&vds_min_ut"
echo "leak_ratio_max = $&leak_ratio_max"
.endc
.end
