rathmo gm servo loop, headroom and operating windows
* ------------------------------------------------------------------------------
* servo.sp : gm servo loop, headroom and windows at F = 0 and 31
* ------------------------------------------------------------------------------

* The loop is opened where the fourth ibw copy of the bias leaves its PMOS
* drain, a high-impedance node. A huge inductor keeps the DC path into the
* replica chain and a huge capacitor takes the copy's AC current, while the
* test current is injected into the replica's ibw diode.

.include $ROOT/cells/bias.spice

Vdd    vdd    0      {vdd}
Vref   aux    0      {vdd}
Biref  aux    iref   i={10n*(temper+273.15)/300.15}
Bkel   kelvin 0      v=temper+273.15
Vzero  zero   0      0

* trim code, G = 16, F = 0 or 31
Vf0    f0     0      {vdd*fbit}
Vf1    f1     0      {vdd*fbit}
Vf2    f2     0      {vdd*fbit}
Vf3    f3     0      {vdd*fbit}
Vf4    f4     0      {vdd*fbit}
.param fbit=0
Vg0    g0     0      0
Vg1    g1     0      0
Vg2    g2     0      0
Vg3    g3     0      0
Vg4    g4     0      {vdd}

* bias and servo, each feed through an ammeter
Xbias  iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3 ibw1b ibw2b ibw3b
+ ibc ibt ifs pw ibwr vcm vdd 0 bias
Xservo ifs pwin iwr vcm vdds 0 gm_servo
Vsup   vdd    vdds   0
Vpw    pw     pwin   0
Vibw1  ibw1b  ibw1   0
Vibw2  ibw2b  ibw2   0
Vibw3  ibw3b  ibw3   0

* loop break
Lbr    ibwr   iwr    1e18
Vret   ibwr   ret    0
Cret   ret    0      1
Iinj   0      iwr    dc 0 ac 1

* sections and comparator as in the channel, inputs returned to the vcm pin
Rbp    inp    vcm    10meg
Rbn    inn    vcm    10meg
Cpp    inp    0      2p
Cpn    inn    0      2p
Cpv    vcm    0      2p
Xs1    inp inn o1p o1n vcm ibf1 ibg1 ibw1 vdd 0 bpf_section
Xs2    o1p o1n o2p o2n vcm ibf2 ibg2 ibw2 vdd 0 bpf_section
Xs3    o2p o2n o3p o3n vcm ibf3 ibg3 ibw3 vdd 0 bpf_section
Vthp   thp    vcm    0.1
Vthn   vcm    thn    0.1
Xcomp  o3p o3n thp thn sense ibc vdd 0 comparator
Xload  sense 0 0 vdd vdd senseb sky130_fd_sc_hd__inv_1

.option gmin=1e-15

.control
set num_threads=1

* Devices meant to be saturated, each as its name and the nodes across it.
* A stack is read at its drain unit, since the units below it run near zero
* by design, and the triode degeneration is left out.
set names = ( xmna xmnb xmta xmtb xmpa xmpb )
set highs = ( xservo.na xservo.nb xservo.sa xservo.sb xservo.spw xservo.snw )
set lows  = ( xservo.sa xservo.sb zero zero xservo.cx xservo.cy )
foreach side a b
  foreach stack a b c d e
    set names = ( $names xmw{$side}{$stack} )
    set highs = ( $highs xservo.mw{$side}{$stack}_3 )
    set lows  = ( $lows xservo.s{$side}w )
  end
end
set lows[7] = xservo.spw
set names = ( $names xmfac xmfbc xmc xmpd xmpsa xmpsb xmpwr )
set highs = ( $highs xservo.mfac_3 xservo.mfbc_3 xservo.pbr xservo.mpd_3 xbias.mpsa_3 xbias.mpsb_3 xbias.mpwr_3 )
set lows  = ( $lows xservo.cy xservo.cx xservo.mc_1 xservo.g ifs ifs ibwr )
foreach unit 0 1 2 3
  set names = ( $names xmy{$unit} )
  set highs = ( $highs xservo.cy )
  set lows  = ( $lows xservo.my{$unit}_3 )
end
foreach unit 0 1 2
  set names = ( $names xmo{$unit} )
  set highs = ( $highs pwin )
  set lows  = ( $lows xservo.mo{$unit}_3 )
end

let worst_pm = 1000
let worst_gain = 1e9
let worst_vds = 1e9
let worst_leak = 0
let count = 0
foreach code 0 31
  if $code = 31
    alterparam fbit=1
    reset
  end

  * headroom
  op
  let ut = 8.617333e-5*v(kelvin)
  let index = 1
  foreach name $names
    set position = "$&index"
    let vds = (v($highs[$position]) - v($lows[$position]))/ut
    echo "headroom F $code $name $&vds Ut"
    if vds < worst_vds
      let worst_vds = vds
      set narrow = "$name at F = $code"
    end
    let index = index + 1
  end

  * replica tail, ibw copies and output
  let tail = 0
  foreach stack a b c d e
    let tail = tail + @m.xservo.xmwa{$stack}_3.msky130_fd_pr__pfet_01v8[id]
  end
  let tail_na = abs(tail)*1e9
  let ibw_na = (i(vibw1) + i(vibw2) + i(vibw3))/3*1e9
  let output = i(vpw)
  let output_na = output*1e9
  echo "tail_f{$code}_na = $&tail_na"
  echo "ibw_f{$code}_na = $&ibw_na"
  echo "output_f{$code}_na = $&output_na"

  * start-up switches at rest, against the output
  let leak = abs(@m.xservo.xmss.msky130_fd_pr__nfet_01v8[id])
  let leak = leak + abs(@m.xservo.xmhs.msky130_fd_pr__pfet_01v8[id])
  let leak = leak + abs(@m.xservo.xmgs.msky130_fd_pr__pfet_01v8[id])
  let leak_ratio = leak/max(abs(output), 1e-15)
  echo "start-up leak F $code $&leak A"
  if leak_ratio > worst_leak
    let worst_leak = leak_ratio
  end

  * idle current from a settled transient
  tran 100u 6m 0 200u
  meas tran idle avg i(vsup) from=3m to=6m
  let idle_na = idle*1e9
  echo "idle_f{$code}_na = $&idle_na"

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
    let pm = 180 + phase
    echo "loop F $code dc gain $&dc_gain ugf $&ugf Hz pm $&pm deg"
    if pm < worst_pm
      let worst_pm = pm
    end
    let count = count + 1
  else
    echo "loop F $code dc gain $&dc_gain, no crossover"
    let worst_pm = 0
  end
end

echo "least headroom: $narrow"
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
