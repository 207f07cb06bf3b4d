rathmo start-up from a supply ramp
* ------------------------------------------------------------------------------
* startup.sp : supply ramp at F = 0 and 31, against the operating point
* ------------------------------------------------------------------------------

.include $ROOT/cells/bias.spice
.include $ROOT/cells/rathmo.spice

* supply ramp, reference following it
Vdd  vdd 0 dc {vdd} pwl(0 0 1m {vdd})
Biref vdd iref i={10n*(temper+273.15)/300.15*min(1, v(vdd)/{vdd})}

* inputs returned to the vcm pin through the bias resistors, 5 mV apart
Vdif sp  sn  0.005
Rbp  sp  vcm 10meg
Rbn  sn  vcm 10meg
Rlp  sp  inp 1k
Rln  sn  inn 1k
Cpp  inp 0 2p
Cpn  inn 0 2p
Cpv  vcm 0 2p
Vthp thp vcm 0.1
Vthn vcm thn 0.1

* trim code, F from the control block, G = 16
Bf0 f0 0 v={fbit0}*v(vdd)
Bf1 f1 0 v={fbit1}*v(vdd)
Bf2 f2 0 v={fbit2}*v(vdd)
Bf3 f3 0 v={fbit3}*v(vdd)
Bf4 f4 0 v={fbit4}*v(vdd)
Bg0 g0 0 v=0
Bg1 g1 0 v=0
Bg2 g2 0 v=0
Bg3 g3 0 v=0
Bg4 g4 0 v=v(vdd)
.param fbit0=0 fbit1=0 fbit2=0 fbit3=0 fbit4=0

Xdut inp inn thp thn iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 0 tp tn sense vcm vdd 0 rathmo
Xload sense 0 0 vdd vdd senseb sky130_fd_sc_hd__inv_1

.option gmin=1e-15

* Gear integration and the KLU solver keep the supply ramp below about 0.9 V
* from stalling Newton at trapezoidal steps of 10 ns to 100 ns.
.option method=gear klu

.control
set num_threads=1
set pairs = ( xdut.o1 xdut.o2 xdut.o3 xdut.xs1.int xdut.xs2.int xdut.xs3.int )

* The servo's supply is the sum of its PMOS units on vdd, one a stack.
set supply = ( xmfa0_0 xmfa1_0 xmfa2_0 xmfa3_0 xmfa4_0 xmfa5_0 xmfac_0 )
set supply = ( $supply xmfb0_0 xmfb1_0 xmfb2_0 xmfb3_0 xmfb4_0 xmfb5_0 xmfbc_0 )
set supply = ( $supply xmwaa_0 xmwab_0 xmwac_0 xmwad_0 xmwba_0 xmwbb_0 xmwbc_0 xmwbd_0 )
set supply = ( $supply xmsp_0 xmsa0_0 xmsa1_0 xmsa2_0 xmsa3_0 )
set supply = ( $supply xmpda_0 xmpdb_0 )
set supply = ( $supply xmma_0 xmmb_0 xmmc_0 xmmd_0 xmme_0 xmmf_0 )
set tail = ( xmwaa_3 xmwab_3 xmwac_3 xmwad_3 )
set copies = ( xbias.xmpw1_3 xbias.xmpw2_3 xbias.xmpw3_3 )
let settle = 0
let servo_settle = 0
let drift = 0
let offset = 0
foreach code 0 31
  if $code = 31
    alterparam fbit0=1
    alterparam fbit1=1
    alterparam fbit2=1
    alterparam fbit3=1
    alterparam fbit4=1
    reset
  end

  * working state, held in list variables because vectors stay in their plot
  op
  let vcmop = v(vcm)

  * The inputs have no DC path but the 10 MOhm returns, so a DC solution
  * holds their mean on vcm. A transient fallback of the operating point
  * leaves them charging, and such a reference must not be used.
  let residue = abs((v(inp)+v(inn))/2 - vcmop)
  if residue > 1m
    echo "operating point at F = $code is not a DC solution"
    quit 1
  end
  set refs = ( )
  foreach pair $pairs
    let level = (v({$pair}p)+v({$pair}n))/2
    set refs = ( $refs $&level )
    let error = abs(level - vcmop)
    if error > offset
      let offset = error
    end
  end
  let level = 0
  foreach name $copies
    let level = level + abs(@m.xdut.{$name}.msky130_fd_pr__pfet_01v8[id])/3
  end
  set ibwop = $&level

  * The save list is given again after every reset, which drops it. Without
  * it the device currents below would read the last point alone.
  save v(vcm) v(inp) v(inn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
  save v(xdut.xs1.intp) v(xdut.xs1.intn) v(xdut.xs2.intp) v(xdut.xs2.intn)
  save v(xdut.xs3.intp) v(xdut.xs3.intn)
  foreach name $supply $tail
    save @m.xdut.xservo.{$name}.msky130_fd_pr__pfet_01v8[id]
  end
  foreach name $copies
    save @m.xdut.{$name}.msky130_fd_pr__pfet_01v8[id]
  end

  * ramp from zero, watched 5 ms past the 50 ms limit
  tran 50u 55m 0 100u uic
  let index = 1
  foreach pair $pairs
    set position = "$&index"
    let wave = (v({$pair}p)+v({$pair}n))/2
    let last = vecmax(time * (abs(wave - $refs[$position]) gt 0.02))
    let miss = abs(wave[length(wave) - 1] - $refs[$position])
    if last > settle
      let settle = last
    end
    if miss > drift
      let drift = miss
    end
    let index = index + 1
  end

  * servo output within 5% of its operating point
  let ibw = 0*time
  foreach name $copies
    let ibw = ibw + abs(@m.xdut.{$name}.msky130_fd_pr__pfet_01v8[id])/3
  end
  if ibw[0] > 0.01*$ibwop
    echo "ibw copies at F = $code not saved over the ramp"
    quit 1
  end
  let last = vecmax(time * (abs(ibw/$ibwop - 1) gt 0.05))
  if last > servo_settle
    let servo_settle = last
  end

  * servo windows over the last 2 ms
  let tail = 0*time
  foreach name $tail
    let tail = tail + abs(@m.xdut.xservo.{$name}.msky130_fd_pr__pfet_01v8[id])
  end
  let idle = 0*time
  foreach name $supply
    let idle = idle + abs(@m.xdut.xservo.{$name}.msky130_fd_pr__pfet_01v8[id])
  end
  let tail_end = -1
  let ibw_end = -1
  let idle_end = -1
  meas tran tail_end avg tail from=53m to=55m
  meas tran ibw_end avg ibw from=53m to=55m
  meas tran idle_end avg idle from=53m to=55m
  if tail_end < 0 or ibw_end < 0 or idle_end < 0
    echo "servo windows at F = $code not measured"
    quit 1
  end
  let tail_na = tail_end*1e9
  let ibw_na = ibw_end*1e9
  let idle_na = idle_end*1e9
  echo "tail_f{$code}_na = $&tail_na"
  echo "ibw_f{$code}_na = $&ibw_na"
  echo "idle_f{$code}_na = $&idle_na"
end

let settle_ms = settle * 1e3
let servo_settle_ms = servo_settle * 1e3
let end_offset_mv = drift * 1e3
let op_cm_error_mv = offset * 1e3
echo "settle_ms = $&settle_ms"
echo "servo_settle_ms = $&servo_settle_ms"
echo "end_offset_mv = $&end_offset_mv"
echo "op_cm_error_mv = $&op_cm_error_mv"
.endc
.end
