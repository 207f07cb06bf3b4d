Rathmo trim DAC output with every switch off
* ------------------------------------------------------------------------------
* dac_leak.sp : trim DAC leakage with every switch off
* ------------------------------------------------------------------------------

* Each DAC gets the input current that bias gives it at 70 C (Iref = 11.43 nA)
* and F = 0, where the gain step is smallest. Its diode is four units, so its
* LSB is a quarter of that input.
*
*   DAC    input                       input      LSB        master
*   f0     0.0357 Iref                 408.1 pA   102.0 pA   If/4
*   gain   0.0074 If, If = 0.709 Iref   60.0 pA    15.0 pA   Ig/4
*
* The default gmin of 1e-12 S alone would add several picoamperes across the
* reverse-biased drains.
.option gmin=1e-15

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

Vdd     vdd     0  {vdd}
Vlsb    lsb     0  0
Voff    off     0  0

Iunit_f vdd  unit_f  408.1p
Iunit_g vdd  unit_g  59.97p

* Both outputs are held at 0.40 V, the level that the DAC cascodes in bias
* give them with every bit off (0.37 V to 0.41 V over the corners).
Vout_f  out_f   0  0.40
Vout_g  out_g   0  0.40

* ------------------------------------------------------------------------------
* DACs
* ------------------------------------------------------------------------------

XDACF   unit_f  out_f  lsb off off off off  vdd 0  trim_dac
XDACG   unit_g  out_g  lsb off off off off  vdd 0  trim_dac

.control
set num_threads=1

* every switch off
op
let off_f = -i(Vout_f)
let off_g = -i(Vout_g)
set off_f_amps = "$&off_f"
set off_g_amps = "$&off_g"

* LSB alone
let supply = v(vdd)
alter Vlsb dc = $&supply
op
let on_f = -i(Vout_f)
let on_g = -i(Vout_g)

let leak_f = $off_f_amps / on_f
let leak_g = $off_g_amps / on_g
let leak = (leak_f + leak_g + abs(leak_f - leak_g)) / 2
let lsb_f_pa = 1e12 * on_f
let lsb_g_pa = 1e12 * on_g
let leak_f_pa = 1e12 * $off_f_amps
let leak_g_pa = 1e12 * $off_g_amps

echo "lsb_f_pa = $&lsb_f_pa"
echo "lsb_g_pa = $&lsb_g_pa"
echo "leak_f_pa = $&leak_f_pa"
echo "leak_g_pa = $&leak_g_pa"
echo "leak_f_lsb = $&leak_f"
echo "leak_g_lsb = $&leak_g"
echo "leak_lsb = $&leak"
echo "gmin = $gmin"
.endc

.end
