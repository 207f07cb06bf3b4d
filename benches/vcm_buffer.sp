rathmo vcm pin drive
* ------------------------------------------------------------------------------
* vcm_buffer.sp : vcm pin error at 10 nA sourced and sunk
* ------------------------------------------------------------------------------

.include $ROOT/cells/bias.spice
.include $ROOT/cells/rathmo.spice

Vdd  vdd 0 {vdd}
Vref aux 0 {vdd}
Biref aux iref i={10n*(temper+273.15)/300.15}

* input network of the application, returned to the vcm pin
Rbp  inp vcm 10meg
Rbn  inn vcm 10meg
Cpp  inp 0 2p
Cpn  inn 0 2p
Vthp thp vcm 0.1
Vthn vcm thn 0.1

* trim code F = 16, G = 16
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 {vdd}

Xdut inp inn thp thn iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 sense vcm vdd 0 rathmo
Xload sense 0 0 vdd vdd senseb sky130_fd_sc_hd__inv_1

* pin load, positive out of the pin
Iload vcm 0 dc 0

.option gmin=1e-15

.control
set num_threads=1
op
let offset_mv = 1e3*(v(vcm) - v(xdut.xbias.vcmi))
echo "vcm_idle_v = $&v(vcm)"
echo "offset_mv = $&offset_mv"

* a sweep carries each solution into the next load, where separate
* operating points after an alter can fall into another state
dc iload -10n 10n 1n
let n = length(v(vcm)) - 1
let middle = n/2
let idle = v(vcm)[middle]

* The input pins have no DC path but the 10 MOhm network, so a true solution
* holds them on vcm. Where Newton fails at a step, ngspice takes the end of a
* short transient as the solution, with the network still charging, and such
* a point must not be read as the pin's error.
let residue = vecmax(abs(v(inp) - v(vcm)))
if vecmax(abs(v(inn) - v(vcm))) > residue
  let residue = vecmax(abs(v(inn) - v(vcm)))
end
let pin_residue_mv = 1e3*residue
echo "pin_residue_mv = $&pin_residue_mv"
if pin_residue_mv > 1
  echo "a sweep point is not a DC solution"
  quit 1
end

let err_sink_mv = 1e3*(v(vcm)[0] - idle)
let err_source_mv = 1e3*(v(vcm)[n] - idle)
echo "err_source_mv = $&err_source_mv"
echo "err_sink_mv = $&err_sink_mv"
let err_max_mv = abs(err_sink_mv)
if abs(err_source_mv) > err_max_mv
  let err_max_mv = abs(err_source_mv)
end
echo "err_max_mv = $&err_max_mv"
.endc
.end
