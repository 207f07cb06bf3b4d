rathmo start-up from a supply ramp
* ------------------------------------------------------------------------------
* startup.sp : supply ramp at F = 0 and 31, common modes against op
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
.save v(vcm) v(inp) v(inn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
+ v(xdut.xs1.intp) v(xdut.xs1.intn) v(xdut.xs2.intp) v(xdut.xs2.intn)
+ v(xdut.xs3.intp) v(xdut.xs3.intn)

.control
set num_threads=1
set pairs = ( xdut.o1 xdut.o2 xdut.o3 xdut.xs1.int xdut.xs2.int xdut.xs3.int )
let settle = 0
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

  * working state, held in a list variable because vectors stay in their plot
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

  * ramp from zero, watched 15 ms past the 50 ms limit
  tran 20u 65m 0 50u uic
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
end

let settle_ms = settle * 1e3
let end_offset_mv = drift * 1e3
let op_cm_error_mv = offset * 1e3
echo "settle_ms = $&settle_ms"
echo "end_offset_mv = $&end_offset_mv"
echo "op_cm_error_mv = $&op_cm_error_mv"
.endc
.end
