# ------------------------------------------------------------------------------
# channel.py : trimmed benches of the whole channel
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rathmo import measure, response, spice, trim, waveform  # noqa: E402

PARENTS   = ["bias", "rathmo"]
TRIM_TEMP = 27
TRIM_VDD  = 1.8
OUTPUT    = "v(xdut.o3p,xdut.o3n)"
PINS      = "v(tp,tn)"
DRAW_NODE = "v(xdut.xs1.intp,xdut.xs1.intn)"
SINE_HZ   = 118.0
THD_HZ    = 120.0
VDIFF     = 0.005
SECTIONS  = (1, 2, 3)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"channel bench needs {', '.join(missing)}: run it from signoff")
    return {name: os.environ[name] for name in names}


def header(env, temp, vdd):
    """The sign-off header with its temperature and supply set."""
    lines = []
    for line in Path(env["SIGNOFF_HEADER"]).read_text().splitlines():
        if line.startswith(".temp"):
            line = f".temp {temp}"
        elif line.startswith(".param vdd="):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

def circuit(env, vdd, f_code, g_code, signal, vdiff=0.0, ten=False):
    """The channel between its bench parts.

    Every run of a sample uses this text with the same element order, so the
    mismatch draw of the trim run and of the measurement run is the same. The
    tester load stays on the test pins in every run, and only ten changes.
    """
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    parents = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in PARENTS)
    load = spice.standard_cell("sky130_fd_sc_hd__inv_1")
    return f"""{cells}
{parents}
{load}
* supplies and reference
Vdd  vdd  0 {vdd}
Vref aux  0 {vdd}
Vld  vld  0 {vdd}
Biref aux iref i={{10n*(temper+273.15)/300.15}}

{spice.application_network(vdiff)}
* trim code
{spice.trim_pins(f_code, "f", vdd)}{spice.trim_pins(g_code, "g", vdd)}
Xdut inp inn thp thn iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ten tp tn sense vcm vdd 0 rathmo
Xload sense 0 0 vld vld senseb sky130_fd_sc_hd__inv_1

* test pins and tester
Vten ten 0 {vdd if ten else 0}
{tester()}
* signal
{signal}
.option gmin=1e-15
"""


def tester():
    """10 MOhm in parallel with 30 pF from each test pin to ground."""
    return "".join(f"Rt{pin} {pin} 0 10meg\nCt{pin} {pin} 0 30p\n" for pin in ("tp", "tn"))


def deck(env, temp, vdd, f_code, g_code, signal, control, vdiff=0.0, ten=False):
    return (f"rathmo channel bench\n{header(env, temp, vdd)}"
            f"{circuit(env, vdd, f_code, g_code, signal, vdiff, ten)}"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def simulate(env, name, text):
    folder = Path(env["SIGNOFF_DIR"])
    text = spice.with_nodesets(text, folder, name)
    found = spice.figures(spice.run(text, folder, name))
    if "draw_measure_v" in found:
        print(f"draw_measure_v = {found['draw_measure_v']:.9g}")
    return found, folder


def need(found, name, run):
    if name not in found or not math.isfinite(found[name]):
        raise SystemExit(f"{run}: no value for {name}")
    return found[name]


# ------------------------------------------------------------------------------
# Trim at 27 C and 1.8 V through the test pins
# ------------------------------------------------------------------------------

def tones(extra=""):
    """Tone gains at the test pins and at S3's output, in one operating point."""
    lines = ["op", extra]
    for hz in (trim.TONE_LOW_HZ, trim.TONE_HIGH_HZ):
        lines += [f"ac lin 1 {hz} {hz}",
                  f"let gain = mag({PINS})", f'echo "gain_{hz:.0f} = $&gain"',
                  f"let gain = mag({OUTPUT})", f'echo "node_gain_{hz:.0f} = $&gain"']
    return "\n".join(lines) + "\n"


def buffer_errors(found, run):
    """Gain error in percent from S3's output to the test pins at each tone."""
    errors = []
    for hz in (trim.TONE_LOW_HZ, trim.TONE_HIGH_HZ):
        ratio = need(found, f"gain_{hz:.0f}", run) / need(found, f"node_gain_{hz:.0f}", run)
        errors.append((ratio - 1) * 100)
    return errors


def trimmed(env, vdiff=0.0):
    """Codes from the tester tones at the test pins, with ten high."""
    start = trim.START_CODE
    control = tones(f'let draw = {DRAW_NODE}\necho "draw_check = $&draw"')
    found, _ = simulate(env, "trim", deck(env, TRIM_TEMP, TRIM_VDD, start, start,
                                          "Vsig sig 0 dc 0 ac 1", control, vdiff, ten=True))
    gain_low = need(found, "gain_100", "trim")
    gain_high = need(found, "gain_140", "trim")
    f_code, g_code = trim.codes(gain_low, gain_high)
    f_node, g_node = trim.codes(need(found, "node_gain_100", "trim"),
                                need(found, "node_gain_140", "trim"))
    error_low, error_high = buffer_errors(found, "trim")
    print(f"trim_gain_100 = {gain_low:.6g}")
    print(f"trim_gain_140 = {gain_high:.6g}")
    print(f"trim_buffer_err_100_pct = {error_low:.4g}")
    print(f"trim_buffer_err_140_pct = {error_high:.4g}")
    print(f"f_code = {f_code}")
    print(f"g_code = {g_code}")
    print(f"f_code_node = {f_node}")
    print(f"g_code_node = {g_node}")
    print(f"code_margin = {min(f_code, g_code, trim.CODES[-1] - f_code, trim.CODES[-1] - g_code)}")
    print(f"draw_trim_v = {need(found, 'draw_check', 'trim'):.9g}")
    return f_code, g_code


def draw_check(f_code, g_code, vdd):
    """Operating point at the start code before the trimmed code is set."""
    start = trim.START_CODE
    lines = [f"alter v{p}{i} dc={vdd if start >> i & 1 else 0}" for p in "fg" for i in range(5)]
    lines += ["op", f"let draw = {DRAW_NODE}", 'echo "draw_measure_v = $&draw"']
    lines += [f"alter v{p}{i} dc={vdd if code >> i & 1 else 0}"
              for p, code in (("f", f_code), ("g", g_code)) for i in range(5)]
    return "\n".join(lines) + "\n"


def levels():
    """Operating point of every section's node pairs at the code in force."""
    lines = ["op", "let common = v(vcm)"]
    for n in SECTIONS:
        for pair, name in ((f"xdut.xs{n}.int", f"int{n}"), (f"xdut.o{n}", f"out{n}")):
            lines += [f"let diff = 1e3*(v({pair}p)-v({pair}n))",
                      f"let mean = 1e3*((v({pair}p)+v({pair}n))/2-common)",
                      f'echo "{name}_dc_mv = $&diff"',
                      f'echo "{name}_cm_mv = $&mean"']
    return "\n".join(lines) + "\n"


def report_levels(found, run):
    """Largest differential DC and common-mode error of the internal pairs."""
    dc = [need(found, f"int{n}_dc_mv", run) for n in SECTIONS]
    cm = [need(found, f"int{n}_cm_mv", run) for n in SECTIONS]
    print(f"int_dc_mv = {max(abs(value) for value in dc):.4g}")
    print(f"int_cm_mv = {max(abs(value) for value in cm):.4g}")
    print(f"out3_dc_mv = {need(found, 'out3_dc_mv', run):.4g}")


def corner(env):
    return float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def ac(env, vdiff=VDIFF):
    f_code, g_code = trimmed(env, vdiff=vdiff)
    temp, vdd = corner(env)
    control = draw_check(f_code, g_code, vdd) + f"""ac dec 50 1 10k
let gain = mag({OUTPUT})
wrdata ac.txt gain
"""
    simulate(env, "ac", deck(env, temp, vdd, f_code, g_code, "Vsig sig 0 dc 0 ac 1",
                             control, vdiff))
    data = np.loadtxt(Path(env["SIGNOFF_DIR"]) / "ac.txt")
    band = measure.band(data[:, 0], data[:, 1])
    print(f"f_low_hz = {band['f_low_hz']:.4g}")
    print(f"f_high_hz = {band['f_high_hz']:.4g}")
    print(f"gain_mid = {band['gain_mid']:.5g}")
    print(f"f_peak_hz = {band['f_peak_hz']:.4g}")


def detect(env):
    f_code, g_code = trimmed(env)
    temp, vdd = corner(env)
    sensitivity = waveform.nominal_sensitivity()
    spacing, first = 0.12, 0.06
    pulses = [(first + spacing * i, scale * sensitivity, polarity)
              for i, (scale, polarity) in enumerate([(0.5, +1), (0.5, -1), (1.5, +1), (1.5, -1)])]
    stop = first + spacing * len(pulses)
    source = f"Vsig sig 0 dc 0 {waveform.pwl(pulses, stop=stop)}"
    control = draw_check(f_code, g_code, vdd) + f"""tran 20u {stop} 0 50u
wrdata detect.txt v(sense) v(sig) {OUTPUT}
"""
    simulate(env, "detect", deck(env, temp, vdd, f_code, g_code, source, control))
    data = np.loadtxt(Path(env["SIGNOFF_DIR"]) / "detect.txt")
    windows = [(start, start + spacing) for start, _, _ in pulses]
    hits = measure.detections(data[:, 0], data[:, 1], windows, vdd)
    low, high = hits[:2], hits[2:]
    print(f"detected_0p5 = {sum(low) / len(low):.3g}")
    print(f"detected_1p5 = {sum(high) / len(high):.3g}")
    print(f"works = {int(all(high) and not any(low))}")


def thd(env, vdiff=VDIFF):
    f_code, g_code = trimmed(env, vdiff=vdiff)
    temp, vdd = corner(env)
    probe = draw_check(f_code, g_code, vdd) + f"""ac lin 1 {THD_HZ} {THD_HZ}
let gain = mag({OUTPUT})
echo "gain_120 = $&gain"
"""
    found, folder = simulate(env, "thd_gain", deck(env, temp, vdd, f_code, g_code,
                                                   "Vsig sig 0 dc 0 ac 1", probe, vdiff))
    amplitude = response.THRESHOLD_V / need(found, "gain_120", "thd_gain")
    settle, cycles = 0.1, 4
    stop = settle + cycles / THD_HZ
    source = f"Vsig sig 0 dc 0 sin(0 {amplitude:.6g} {THD_HZ})"
    control = f"""tran 10u {stop} 0 20u
wrdata thd.txt {OUTPUT}
"""
    simulate(env, "thd", deck(env, temp, vdd, f_code, g_code, source, control, vdiff))
    data = np.loadtxt(folder / "thd.txt")
    print(f"input_uv = {amplitude * 1e6:.4g}")
    print(f"output_mv = {measure.fundamental(data[:, 0], data[:, 1], THD_HZ, cycles) * 1e3:.4g}")
    print(f"thd_pct = {measure.thd(data[:, 0], data[:, 1], THD_HZ, cycles):.4g}")


def noise(env):
    f_code, g_code = trimmed(env)
    temp, vdd = corner(env)
    control = draw_check(f_code, g_code, vdd) + f"""ac dec 50 1 10k
let gain = mag({OUTPUT})
wrdata noise_ac.txt gain
noise v(xdut.o3p,xdut.o3n) vsig dec 20 1 1k
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
echo "onoise_v = $&onoise_total"
"""
    found, folder = simulate(env, "noise", deck(env, temp, vdd, f_code, g_code,
                                                "Vsig sig 0 dc 0 ac 1", control))
    data = np.loadtxt(folder / "noise_ac.txt")
    gain = measure.band(data[:, 0], data[:, 1])["gain_mid"]
    output = need(found, "onoise_v", "noise")
    print(f"onoise_uv = {output * 1e6:.4g}")
    print(f"vin_rms_uv = {output / gain * 1e6:.4g}")


def threshold(env):
    f_code, g_code = trimmed(env)
    temp, vdd = corner(env)
    probe = draw_check(f_code, g_code, vdd) + levels() + f"""ac lin 1 {SINE_HZ} {SINE_HZ}
let gain = mag({OUTPUT})
echo "gain_118 = $&gain"
"""
    found, folder = simulate(env, "threshold_gain", deck(env, temp, vdd, f_code, g_code,
                                                         "Vsig sig 0 dc 0 ac 1", probe))
    report_levels(found, "threshold_gain")
    estimate = response.THRESHOLD_V / need(found, "gain_118", "threshold_gain")
    hold = 3 / SINE_HZ
    coarse = estimate * np.linspace(0.75, 1.35, 13)
    hits = search(env, "coarse", coarse, hold, temp, vdd, f_code, g_code)
    low, high = bracket(coarse, hits)
    fine = np.linspace(low, high, 11)[1:-1]
    hits = search(env, "fine", fine, hold, temp, vdd, f_code, g_code)
    trip = measure.trip_amplitude([low, *fine, high], [False, *hits, True])
    nominal = waveform.sine_threshold()
    print(f"trip_uv = {trip * 1e6:.5g}")
    print(f"err_pct = {(trip / nominal - 1) * 100:.4g}")


def search(env, name, amplitudes, hold, temp, vdd, f_code, g_code):
    """Sense over a staircase of sine amplitudes, stepped at zero crossings.

    The amplitude ramps up to its first step over the settling time, because a
    sine switched on at full amplitude overshoots in the band-pass envelope.
    """
    settle = 5 / SINE_HZ
    starts = settle + hold * np.arange(len(amplitudes) + 1)
    points = [(0.0, 0.0)]
    for start, stop, amplitude in zip(starts[:-1], starts[1:], amplitudes):
        points += [(start + (1e-6 if len(points) > 1 else 0.0), amplitude), (stop, amplitude)]
    pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    source = f"Vamp amp 0 pwl({pwl})\nBsig sig 0 v=v(amp)*sin(2*pi*{SINE_HZ}*time)\n"
    control = f"tran 20u {starts[-1] + 1e-3} 0 50u\nwrdata {name}.txt v(sense)\n"
    simulate(env, name, deck(env, temp, vdd, f_code, g_code, source, control))
    data = np.loadtxt(Path(env["SIGNOFF_DIR"]) / f"{name}.txt")
    windows = list(zip(starts[:-1], starts[1:]))
    return measure.detections(data[:, 0], data[:, 1], windows, vdd)


def bracket(amplitudes, hits):
    """Largest miss and smallest detection of a monotonic search record."""
    measure.trip_amplitude(amplitudes, hits)
    low = max(amplitude for amplitude, hit in zip(amplitudes, hits) if not hit)
    high = min(amplitude for amplitude, hit in zip(amplitudes, hits) if hit)
    return low, high


def supply(env):
    f_code, g_code = trimmed(env)
    temp, vdd = corner(env)
    control = draw_check(f_code, g_code, vdd) + """tran 50u 30m 0 100u
meas tran idd avg i(vdd) from=20m to=30m
let idd_na = -idd*1e9
echo "idd_na = $&idd_na"
"""
    found, _ = simulate(env, "supply", deck(env, temp, vdd, f_code, g_code,
                                            "Vsig sig 0 dc 0", control))
    print(f"idd_na = {need(found, 'idd_na', 'supply'):.5g}")


# ------------------------------------------------------------------------------
# vcm pin under load
# ------------------------------------------------------------------------------

LEAKS_NA = (1, 3, 10)
PIN_CODE = 16


def leakage(rail, nanoamps):
    """A DC leakage between the vcm pin and one rail, present from the start."""
    if rail == "vdd":
        return f"Ileak vdd vcm dc {nanoamps}n\n"
    return f"Ileak vcm 0 dc {nanoamps}n\n"


def vcm_buffer(env):
    """vcm pin error under a DC leakage of 1, 3 and 10 nA to each rail, at F = G = 16.

    The leakage is in the netlist from the start, so each point finds its own
    operating point in the two passes of every channel run, with no help from
    the unloaded solution.
    """
    temp, vdd = corner(env)
    control = "\n".join(["op", 'echo "vcm_v = $&v(vcm)"',
                         "let offset_mv = 1e3*(v(vcm) - v(xdut.xbias.vcmi))",
                         'echo "offset_mv = $&offset_mv"',
                         "let residue = 1e3*max(abs(v(inp) - v(vcm)), abs(v(inn) - v(vcm)))",
                         'echo "residue_mv = $&residue"']) + "\n"
    points = [("idle", "")] + [(f"{rail}_{na}", leakage(rail, na))
                               for rail in ("vss", "vdd") for na in LEAKS_NA]
    levels = {}
    for name, load in points:
        run = f"vcm_{name}"
        found, _ = simulate(env, run, deck(env, temp, vdd, PIN_CODE, PIN_CODE,
                                           "Vsig sig 0 dc 0\n" + load, control, vdiff=0.0))

        # The input pins have no DC path but the 10 MOhm returns, so a DC
        # solution holds them on vcm.
        if need(found, "residue_mv", run) > 1:
            raise SystemExit(f"vcm_buffer: the {name} point is not a DC solution")
        levels[name] = need(found, "vcm_v", run)
        if name == "idle":
            print(f"offset_mv = {need(found, 'offset_mv', run):.4g}")

    idle = levels.pop("idle")
    print(f"vcm_idle_v = {idle:.6g}")
    errors = {name: (level - idle) * 1e3 for name, level in levels.items()}
    for name, error in errors.items():
        print(f"err_{name}_mv = {error:.4g}")
    print(f"err_max_mv = {max(abs(error) for error in errors.values()):.4g}")


# ------------------------------------------------------------------------------
# Test buffer
# ------------------------------------------------------------------------------

def buffer_gain(env):
    """Gain from S3's output to the loaded test pins with ten high, F = G = 16."""
    temp, vdd = corner(env)
    levels = """let offset = 1e3*(v(tp) - v(xdut.o3p))
echo "offset_p_mv = $&offset"
let offset = 1e3*(v(tn) - v(xdut.o3n))
echo "offset_n_mv = $&offset"
"""
    found, _ = simulate(env, "buffer_gain", deck(env, temp, vdd, PIN_CODE, PIN_CODE,
                                                 "Vsig sig 0 dc 0 ac 1", tones(levels),
                                                 ten=True))
    error_low, error_high = buffer_errors(found, "buffer_gain")
    print(f"err_100_pct = {error_low:.4g}")
    print(f"err_140_pct = {error_high:.4g}")
    print(f"err_max_pct = {max(abs(error_low), abs(error_high)):.4g}")
    for side in "pn":
        print(f"offset_{side}_mv = {need(found, f'offset_{side}_mv', 'buffer_gain'):.4g}")


def buffer_current(env):
    """Supply current of the buffer and its bias copy, with and without ten.

    The buffer runs from its own supply source and takes its bias through an
    ammeter from the bias block, which runs with its servo as in the channel.
    S3's output is a source at vcm, and the tester stays on the pins.
    """
    temp, vdd = corner(env)
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    bias = (ROOT / "cells" / "bias.spice").read_text()
    circuit_text = f"""{cells}
{bias}
* supplies and reference
Vdd  vdd  0 {vdd}
Vtb  vdd  vtb 0
Vref aux  0 {vdd}
Biref aux iref i={{10n*(temper+273.15)/300.15}}

* bias at mid codes
{spice.trim_pins(PIN_CODE, "f", vdd)}{spice.trim_pins(PIN_CODE, "g", vdd)}
Xbias iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3 ibw1 ibw2 ibw3
+ ibc ibt ifs pw ibwr vcm vdd 0 bias
Xservo ifs pw ibwr vcm vdd 0 gm_servo

* buffer on S3's output level
Vop  o3p  vcm 0
Von  o3n  vcm 0
Vibt ibt  ib  0
Vten ten  0   {vdd}
Xtbuf o3p o3n tp tn ten ib vtb 0 test_buffer
{tester()}
.option gmin=1e-15
"""
    control = """op
let on_na = 1e9*(i(vtb) + i(vibt) - i(vten))
echo "on_na = $&on_na"
alter vten dc=0
op
let input_pa = 1e12*(abs(i(vop)) + abs(i(von)))
echo "input_pa = $&input_pa"
tran 50u 30m 0 100u
meas tran supply_avg avg i(vtb) from=20m to=30m
meas tran bias_avg avg i(vibt) from=20m to=30m
meas tran enable_avg avg i(vten) from=20m to=30m
let off_na = 1e9*(supply_avg + bias_avg - enable_avg)
echo "off_na = $&off_na"
"""
    text = (f"rathmo test buffer current\n{header(env, temp, vdd)}{circuit_text}"
            f".control\nset num_threads=1\n{control}.endc\n.end\n")
    found, _ = simulate(env, "buffer_current", text)
    print(f"on_na = {need(found, 'on_na', 'buffer_current'):.4g}")
    print(f"input_pa = {need(found, 'input_pa', 'buffer_current'):.4g}")
    print(f"off_na = {need(found, 'off_na', 'buffer_current'):.4g}")


def test_buffer(env):
    buffer_gain(env)
    buffer_current(env)


# ------------------------------------------------------------------------------
# Trim proof
# ------------------------------------------------------------------------------

def proof(env):
    """One sample of the trim proof: band and threshold at the trimmed code."""
    ac(env)
    threshold(env)


BENCHES = {"ac": ac, "detect": detect, "thd": thd, "noise": noise,
           "threshold": threshold, "supply": supply, "vcm_buffer": vcm_buffer,
           "test_buffer": test_buffer, "proof": proof}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: channel.py {{{'|'.join(BENCHES)}}}")
    BENCHES[sys.argv[1]](environment())
