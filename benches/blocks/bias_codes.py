# ------------------------------------------------------------------------------
# bias_codes.py : bias outputs, DAC laws, vcm and own current
# ------------------------------------------------------------------------------

import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from rathmo import spice, trim  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = (0, 16, 31)
IDLE_CODES = (14, 17)
OUTPUTS = ("ibf1", "ibf2", "ibf3", "ibg1", "ibg2", "ibg3", "ibw1", "ibw2", "ibw3", "ibwr",
           "ifs", "ibc", "ibt")
LOAD = "sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58"
RAMP_MS = 1
STARTUP_MS = 60

# nominal currents per output
IF_PER_IBF = 8
IG_PER_IBG = 4
IF_PER_IFS = 4
IREF_PER_IBC = 2

LAW_TOLERANCE_PCT = 0.3
F_LSB_TOLERANCE_PCT = 1.0
DNL_LIMIT_LSB = 0.1


def iref_na(temp):
    return 10.0 * (temp + 273.15) / 300.15


def if_formula(iref, f_code):
    return iref * float(trim.f0_current(f_code))


def ig_formula(i_f, g_code):
    return i_f * float(trim.gain_current(g_code))


def vcm_buffer_supply_devices():
    """Saved current vectors of the vcm buffer's devices with a channel end on vdd."""
    vectors = []
    for line in (spice.ROOT / "cells" / "vcm_buffer.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sky130_fd_pr__") and "vdd" in (words[1], words[3]):
            vectors.append(f"@m.xdut.xvcmbuf.{words[0].lower()}.m{words[5]}[id]")
    return vectors


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def testbench(corner, title, ramp=False, **header):
    # Every output ends in a unit diode. pw, which the gm servo sinks in the
    # channel, is drawn by a stack of four units gated from the ifs load,
    # 0.9 nA at tt as from the servo.
    settings = spice.CORNERS[corner]
    supply = f"pwl(0 0 {RAMP_MS}m {{vdd}})" if ramp else "{vdd}"
    lines = [title,
             spice.corner_header(corner, **header),
             spice.cell_includes(["trim_dac", "vcm_buffer", "bias"]),
             ".option gmin=1e-15",
             "",
             f"Vdd vdd 0 {supply}",
             "Vsupply vdd vdd_bias 0",
             f"Iref vdd iref {iref_na(settings['temp']):.6g}n",
             ""]
    for name in [f"f{bit}" for bit in range(5)] + [f"g{bit}" for bit in range(5)]:
        lines.append(f"V{name} {name} 0 0")
    lines.append("")
    for name in OUTPUTS:
        lines.append(f"Vm_{name} {name} load_{name} 0")
        lines.append(f"XL_{name} load_{name} load_{name} 0 0 {LOAD}")
    lines += ["Vm_pw pw sink_pw 0",
              f"XS_pw0 sink_pw load_ifs sink_1 0 {LOAD}",
              f"XS_pw1 sink_1 load_ifs sink_2 0 {LOAD}",
              f"XS_pw2 sink_2 load_ifs sink_3 0 {LOAD}",
              f"XS_pw3 sink_3 load_ifs 0 0 {LOAD}",
              "",
              "XDUT iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3"
              " ibw1 ibw2 ibw3 ibc ibt ifs pw ibwr vcm vdd_bias 0 bias",
              "",
              ".control",
              "set num_threads=1"]
    return lines


def set_code(prefix, code, level):
    return [f"alter V{prefix}{bit} dc={level if code >> bit & 1 else 0}" for bit in range(5)]


def operating_point(tag):
    lines = ["op"]
    lines += [f'echo "{tag}_{name} = $&i(Vm_{name})"' for name in OUTPUTS + ("pw",)]
    lines.append(f'echo "{tag}_vcm = $&v(vcm)"')
    return lines


def code_control(corner):
    vdd = spice.CORNERS[corner]["vdd"]
    lines = []
    for f_code in CODES:
        for g_code in CODES:
            lines += set_code("f", f_code, vdd) + set_code("g", g_code, vdd)
            lines += operating_point(f"f{f_code}_g{g_code}")

    for code in range(32):
        lines += set_code("f", code, vdd) + set_code("g", 16, vdd)
        lines += ["op", f'echo "sweep_f{code} = $&i(Vm_ibf1)"']
    for code in range(32):
        lines += set_code("f", 0, vdd) + set_code("g", code, vdd)
        lines += ["op", f'echo "sweep_g{code} = $&i(Vm_ibg1)"',
                  f'echo "sweep_g{code}_ibf1 = $&i(Vm_ibf1)"']
    return lines


def idle_control(corner):
    # own current from a settled transient at the trimmed tt codes
    vdd = spice.CORNERS[corner]["vdd"]
    buffer = vcm_buffer_supply_devices()
    lines = set_code("f", IDLE_CODES[0], vdd) + set_code("g", IDLE_CODES[1], vdd)
    lines += ["save i(Vsupply) v(vcm) " + " ".join(f"i(Vm_{name})" for name in OUTPUTS + ("pw",))
              + " " + " ".join(buffer),
              "tran 0.2m 60m 0 0.2m",
              "let buffer = " + " + ".join(f"abs({vector})" for vector in buffer),
              "meas tran idd_avg avg i(Vsupply) from=50m to=60m",
              "meas tran buffer_avg avg buffer from=50m to=60m",
              "meas tran vcm_avg avg v(vcm) from=50m to=60m"]
    lines += [f"meas tran out_{name} avg i(Vm_{name}) from=50m to=60m" for name in OUTPUTS + ("pw",)]
    lines += ["let idd_bias = idd_avg - buffer_avg - ("
              + " + ".join(f"out_{name}" for name in OUTPUTS) + ")",
              'echo "idd = $&idd_bias"',
              'echo "idd_vcm_buffer = $&buffer_avg"',
              'echo "vcm_settled = $&vcm_avg"']
    lines += [f'echo "idle_{name} = $&out_{name}"' for name in OUTPUTS + ("pw",)]
    return lines


def startup_control():
    # Bits ramp with the supply. A figure is the last time a signal sits outside
    # its band around the final value, counted from the start of the ramp.
    # Gear integration, because the trapezoidal rule left a 2% current ringing
    # from step to step on the settled ibg1 load at slow_cold.
    lines = ["option method=gear", f"tran 0.05m {STARTUP_MS}m 0 0.05m uic"]
    bands = (("ibf1", "i(Vm_ibf1)", "0.01 * abs(final_ibf1)"),
             ("ibg1", "i(Vm_ibg1)", "0.01 * abs(final_ibg1)"),
             ("ifs", "i(Vm_ifs)", "0.01 * abs(final_ifs)"),
             ("ibc", "i(Vm_ibc)", "0.01 * abs(final_ibc)"),
             ("vcm", "v(vcm)", "0.005"))
    for name, signal, band in bands:
        lines += [f"let final_{name} = {signal}[length(time) - 1]",
                  f"let out_{name} = abs({signal} - final_{name}) gt {band}",
                  f"let settle_{name} = vecmax(out_{name} * time)",
                  f'echo "settle_{name} = $&settle_{name}"']
    return lines


def run_deck(lines, folder, name):
    deck = lines + [".endc", ".end", ""]
    return spice.figures(spice.run("\n".join(deck), folder, name=name))


def simulate_codes(corner, folder):
    lines = testbench(corner, f"bias codes at {corner}") + code_control(corner)
    return run_deck(lines, Path(folder) / corner, "bias_codes")


def simulate_idle(corner, folder):
    lines = testbench(corner, f"bias idle current at {corner}") + idle_control(corner)
    return run_deck(lines, Path(folder) / corner, "bias_idle")


def simulate_startup(corner, folder):
    vdd = spice.CORNERS[corner]["vdd"]
    lines = testbench(corner, f"bias start-up at {corner}", ramp=True)
    # mid codes, with the set bits ramping as the supply does
    lines = [line.replace("Vf4 f4 0 0", f"Vf4 f4 0 pwl(0 0 {RAMP_MS}m {vdd})")
                 .replace("Vg4 g4 0 0", f"Vg4 g4 0 pwl(0 0 {RAMP_MS}m {vdd})") for line in lines]
    return run_deck(lines + startup_control(), Path(folder) / corner, "bias_startup")


def simulate_sample(seed, folder):
    vdd = spice.CORNERS["tt"]["vdd"]
    lines = testbench("tt", f"bias mismatch sample {seed}", mismatch=True, seed=seed)
    lines += set_code("f", 16, vdd) + set_code("g", 16, vdd) + operating_point("sample")
    return run_deck(lines, Path(folder) / f"sample_{seed}", "bias_sample")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def require(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"{where}: no figure for {', '.join(missing)}")


def dac_figures(put, prefix, curve, nominal_lsb, failures, corner):
    steps = [curve[code + 1] - curve[code] for code in range(31)]
    lsb = (curve[31] - curve[0]) / 31
    dnl = [step / lsb - 1 for step in steps]
    put(f"{prefix}_lsb_err_pct", 100 * (lsb / nominal_lsb - 1), "{:.2f}")
    put(f"{prefix}_monotonic", float(min(steps) > 0), "{:.0f}")
    put(f"{prefix}_dnl_min_lsb", min(dnl), "{:.3f}")
    put(f"{prefix}_dnl_max_lsb", max(dnl), "{:.3f}")
    for bit in range(5):
        put(f"{prefix}_bit{bit}_weight", (curve[1 << bit] - curve[0]) / lsb, "{:.3f}")
    if min(steps) <= 0:
        failures.append(f"{corner}: {prefix} DAC not monotonic")
    if max(abs(value) for value in dnl) > DNL_LIMIT_LSB:
        failures.append(f"{corner}: {prefix} DAC DNL {max(dnl, key=abs):.3f} LSB")
    return lsb


def report_codes(corner, values, failures):
    out = []

    def put(name, value, form="{:.4g}"):
        out.append(f"{corner}_{name} = {form.format(value)}")

    iref = iref_na(spice.CORNERS[corner]["temp"])
    for f_code in CODES:
        for g_code in CODES:
            tag = f"f{f_code}_g{g_code}"
            require(values, [f"{tag}_{name}" for name in OUTPUTS + ("pw",)] + [f"{tag}_vcm"],
                    corner)
            current = {name: 1e9 * values[f"{tag}_{name}"] for name in OUTPUTS + ("pw",)}
            i_f = IF_PER_IBF * statistics.mean(current[f"ibf{k}"] for k in (1, 2, 3))
            i_g = IG_PER_IBG * statistics.mean(current[f"ibg{k}"] for k in (1, 2, 3))
            want_f = if_formula(iref, f_code)
            if_error = 100 * (i_f / want_f - 1)
            ig_error = 100 * (i_g / ig_formula(i_f, g_code) - 1)
            put(f"{tag}_if_na", i_f)
            put(f"{tag}_ig_na", i_g)
            put(f"{tag}_if_err_pct", if_error, "{:.3f}")
            put(f"{tag}_ig_err_pct", ig_error, "{:.3f}")
            put(f"{tag}_ig_abs_err_pct", 100 * (i_g / ig_formula(want_f, g_code) - 1), "{:.3f}")
            put(f"{tag}_ifs_err_pct", 100 * (IF_PER_IFS * current["ifs"] / i_f - 1), "{:.3f}")
            put(f"{tag}_ibc_err_pct", 100 * (IREF_PER_IBC * current["ibc"] / iref - 1), "{:.3f}")
            put(f"{tag}_ibt_err_pct", 100 * (IREF_PER_IBC * current["ibt"] / iref - 1), "{:.3f}")
            put(f"{tag}_ibw_over_pw", current["ibw1"] / current["pw"], "{:.4f}")
            put(f"{tag}_vcm", values[f"{tag}_vcm"], "{:.4f}")
            if corner == "tt" and max(abs(if_error), abs(ig_error)) > LAW_TOLERANCE_PCT:
                failures.append(f"tt {tag}: If {if_error:+.3f}%, Ig {ig_error:+.3f}% off the law")

    names = [f"sweep_f{code}" for code in range(32)]
    names += [f"sweep_g{code}" for code in range(32)]
    names += [f"sweep_g{code}_ibf1" for code in range(32)]
    require(values, names, corner)
    curve_f = [IF_PER_IBF * 1e9 * values[f"sweep_f{code}"] for code in range(32)]
    i_f0 = statistics.mean(IF_PER_IBF * 1e9 * values[f"sweep_g{code}_ibf1"] for code in range(32))
    curve_g = [IG_PER_IBG * 1e9 * values[f"sweep_g{code}"] for code in range(32)]

    lsb_f = dac_figures(put, "f", curve_f, trim.F_STEP * iref, failures, corner)
    put("f_base", curve_f[0] / iref, "{:.4f}")
    put("f_step", lsb_f / iref, "{:.5f}")
    put("f_lsb_pa", 1e3 * lsb_f / IF_PER_IBF, "{:.2f}")
    if corner == "tt" and abs(lsb_f / (trim.F_STEP * iref) - 1) > F_LSB_TOLERANCE_PCT / 100:
        failures.append(f"tt: f0 LSB {100 * (lsb_f / (trim.F_STEP * iref) - 1):+.2f}% off")

    lsb_g = dac_figures(put, "g", curve_g, trim.G_STEP * i_f0, failures, corner)
    put("g_base", curve_g[0] / i_f0, "{:.4f}")
    put("g_step", lsb_g / i_f0, "{:.5f}")
    put("g_lsb_pa", 1e3 * lsb_g / IG_PER_IBG, "{:.2f}")
    return out


def report_idle(corner, values):
    names = ["idd", "idd_vcm_buffer", "vcm_settled"]
    names += [f"idle_{name}" for name in OUTPUTS + ("pw",)]
    require(values, names, f"{corner} idle")
    out = [f"{corner}_idd_na = {1e9 * values['idd']:.2f}",
           f"{corner}_idd_vcm_buffer_na = {1e9 * values['idd_vcm_buffer']:.2f}",
           f"{corner}_vcm_settled = {values['vcm_settled']:.4f}"]
    out += [f"{corner}_idle_{name}_na = {1e9 * values[f'idle_{name}']:.3f}"
            for name in OUTPUTS + ("pw",)]
    return out


def report_startup(corner, values):
    names = ["settle_ibf1", "settle_ibg1", "settle_ifs", "settle_ibc", "settle_vcm"]
    require(values, names, f"{corner} start-up")
    return [f"{corner}_{name}_ms = {1e3 * values[name]:.2f}" for name in names]


def report_samples(samples):
    copies_f, copies_g, ratios, i_f, i_c = [], [], [], [], []
    for seed, values in samples.items():
        require(values, [f"sample_{name}" for name in OUTPUTS], f"sample {seed}")
        f = [values[f"sample_ibf{k}"] for k in (1, 2, 3)]
        g = [values[f"sample_ibg{k}"] for k in (1, 2, 3)]
        copies_f += [value / statistics.mean(f) - 1 for value in f]
        copies_g += [value / statistics.mean(g) - 1 for value in g]
        ratios.append(IG_PER_IBG * statistics.mean(g) / (IF_PER_IBF * statistics.mean(f)))
        i_f.append(statistics.mean(f))
        i_c.append(values["sample_ibc"])

    # three copies about their own mean lose a third of the variance
    spread = 100 * (3 / 2) ** 0.5
    return [f"mc_samples = {len(samples)}",
            f"mc_ibf_copy_sigma_pct = {spread * statistics.pstdev(copies_f):.3f}",
            f"mc_ibg_copy_sigma_pct = {spread * statistics.pstdev(copies_g):.3f}",
            f"mc_if_sigma_pct = {100 * statistics.stdev(i_f) / statistics.mean(i_f):.3f}",
            f"mc_ig_over_if_sigma_pct = {100 * statistics.stdev(ratios) / statistics.mean(ratios):.3f}",
            f"mc_ibc_sigma_pct = {100 * statistics.stdev(i_c) / statistics.mean(i_c):.3f}"]


def main():
    parser = argparse.ArgumentParser(description="Bias outputs over trim codes and corners.")
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "blocks" / "bias_codes"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples at tt and mid codes, seeds 1 to N")
    parser.add_argument("--skip-startup", action="store_true")
    args = parser.parse_args()

    failures = []
    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        codes = {corner: pool.submit(simulate_codes, corner, args.folder) for corner in args.corners}
        idle = {corner: pool.submit(simulate_idle, corner, args.folder) for corner in args.corners}
        startup = {} if args.skip_startup else {
            corner: pool.submit(simulate_startup, corner, args.folder) for corner in args.corners}
        samples = {seed: pool.submit(simulate_sample, seed, args.folder)
                   for seed in range(1, args.samples + 1)}
        lines = []
        for corner in args.corners:
            lines += report_codes(corner, codes[corner].result(), failures)
            lines += report_idle(corner, idle[corner].result())
            if corner in startup:
                lines += report_startup(corner, startup[corner].result())
        if samples:
            lines += report_samples({seed: run.result() for seed, run in samples.items()})
    print("\n".join(lines))
    for failure in failures:
        print(f"FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
