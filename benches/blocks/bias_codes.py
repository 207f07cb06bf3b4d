# ------------------------------------------------------------------------------
# bias_codes.py : bias outputs, vcm and supply current over trim codes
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
OUTPUTS = ("ibf1", "ibf2", "ibf3", "ibg1", "ibg2", "ibg3", "ibw1", "ibw2", "ibw3", "ibc")
LOAD = "sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58"
RAMP_MS = 1
STARTUP_MS = 60


def iref_na(temp):
    return 10.0 * (temp + 273.15) / 300.15


def if_formula(iref, f_code):
    return iref * float(trim.f0_current(f_code))


def ig_formula(i_f, g_code):
    return i_f * float(trim.gain_current(g_code))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def testbench(corner, title, ramp=False, **header):
    settings = spice.CORNERS[corner]
    supply = f"pwl(0 0 {RAMP_MS}m {{vdd}})" if ramp else "{vdd}"
    lines = [title,
             spice.corner_header(corner, **header),
             spice.cell_includes(["trim_dac", "gm_servo", "vcm_buffer", "bias"]),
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
    lines += ["",
              "XDUT iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3"
              " ibw1 ibw2 ibw3 ibc ibt ifs pw ibwr vcm vdd_bias 0 bias",
              "Xservo ifs pw ibwr vcm vdd_bias 0 gm_servo",
              "",
              ".control",
              "set num_threads=1"]
    return lines


def set_code(prefix, code, level):
    return [f"alter V{prefix}{bit} dc={level if code >> bit & 1 else 0}" for bit in range(5)]


def operating_point(tag):
    lines = ["op"]
    lines += [f'echo "{tag}_{name} = $&i(Vm_{name})"' for name in OUTPUTS]
    lines.append(f'echo "{tag}_vcm = $&v(vcm)"')
    return lines


def code_control(corner, sweeps):
    vdd = spice.CORNERS[corner]["vdd"]
    lines = []
    for f_code in CODES:
        for g_code in CODES:
            lines += set_code("f", f_code, vdd) + set_code("g", g_code, vdd)
            lines += operating_point(f"f{f_code}_g{g_code}")

    # idle current from a settled transient at mid codes
    lines += set_code("f", 16, vdd) + set_code("g", 16, vdd)
    lines += ["tran 0.2m 60m 0 0.2m",
              "meas tran idd_avg avg i(Vsupply) from=50m to=60m",
              "meas tran vcm_avg avg v(vcm) from=50m to=60m"]
    lines += [f"meas tran out_{name} avg i(Vm_{name}) from=50m to=60m" for name in OUTPUTS]
    lines += ["let idd_bias = idd_avg - (" + " + ".join(f"out_{name}" for name in OUTPUTS) + ")",
              'echo "idd = $&idd_bias"',
              'echo "vcm_settled = $&vcm_avg"']

    if sweeps:
        for code in range(32):
            lines += set_code("f", code, vdd) + set_code("g", 16, vdd)
            lines += ["op", f'echo "sweep_f{code} = $&i(Vm_ibf1)"']
        for code in range(32):
            lines += set_code("f", 0, vdd) + set_code("g", code, vdd)
            lines += ["op", f'echo "sweep_g{code} = $&i(Vm_ibg1)"']
    return lines


def startup_control():
    # Bits ramp with the supply. A figure is the last time a signal sits outside
    # its band around the final value, counted from the start of the ramp.
    lines = [f"tran 0.05m {STARTUP_MS}m 0 0.05m uic"]
    bands = (("ibf1", "i(Vm_ibf1)", "0.01 * abs(final_ibf1)"),
             ("ibg1", "i(Vm_ibg1)", "0.01 * abs(final_ibg1)"),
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
    sweeps = corner == "tt"
    lines = testbench(corner, f"bias codes at {corner}") + code_control(corner, sweeps)
    return run_deck(lines, Path(folder) / corner, "bias_codes")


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


def report_codes(corner, values):
    out = []

    def put(name, value, form="{:.4g}"):
        out.append(f"{corner}_{name} = {form.format(value)}")

    iref = iref_na(spice.CORNERS[corner]["temp"])
    for f_code in CODES:
        for g_code in CODES:
            tag = f"f{f_code}_g{g_code}"
            require(values, [f"{tag}_{name}" for name in OUTPUTS] + [f"{tag}_vcm"], corner)
            i_f = [1e9 * values[f"{tag}_ibf{k}"] for k in (1, 2, 3)]
            i_g = [1e9 * values[f"{tag}_ibg{k}"] for k in (1, 2, 3)]
            i_c = 1e9 * values[f"{tag}_ibc"]
            mean_f = statistics.mean(i_f)
            mean_g = statistics.mean(i_g)
            want_f = if_formula(iref, f_code)
            for k in range(3):
                put(f"{tag}_ibf{k + 1}_na", i_f[k])
            for k in range(3):
                put(f"{tag}_ibg{k + 1}_na", i_g[k])
            put(f"{tag}_ibc_na", i_c)
            put(f"{tag}_if_err_pct", 100 * (mean_f / want_f - 1), "{:.3f}")
            put(f"{tag}_ig_err_pct", 100 * (mean_g / ig_formula(mean_f, g_code) - 1), "{:.3f}")
            put(f"{tag}_ig_abs_err_pct", 100 * (mean_g / ig_formula(want_f, g_code) - 1), "{:.3f}")
            put(f"{tag}_ibc_err_pct", 100 * (i_c / iref - 1), "{:.3f}")
            put(f"{tag}_vcm", values[f"{tag}_vcm"], "{:.4f}")

    require(values, ["idd", "vcm_settled"], corner)
    put("idd_na", 1e9 * values["idd"], "{:.2f}")
    put("vcm_settled", values["vcm_settled"], "{:.4f}")

    if corner == "tt":
        for prefix, nominal in (("f", trim.F_STEP * iref), ("g", trim.G_STEP * if_formula(iref, 0))):
            names = [f"sweep_{prefix}{code}" for code in range(32)]
            require(values, names, corner)
            curve = [1e9 * values[name] for name in names]
            steps = [curve[code + 1] - curve[code] for code in range(31)]
            lsb = (curve[31] - curve[0]) / 31
            put(f"{prefix}_lsb_na", lsb)
            put(f"{prefix}_lsb_err_pct", 100 * (lsb / nominal - 1), "{:.2f}")
            put(f"{prefix}_monotonic", float(min(steps) > 0), "{:.0f}")
            put(f"{prefix}_dnl_min_lsb", min(steps) / lsb - 1, "{:.3f}")
            put(f"{prefix}_dnl_max_lsb", max(steps) / lsb - 1, "{:.3f}")
            for bit in range(5):
                put(f"{prefix}_bit{bit}_weight", (curve[1 << bit] - curve[0]) / lsb, "{:.3f}")
    return out


def report_startup(corner, values):
    names = ["settle_ibf1", "settle_ibg1", "settle_ibc", "settle_vcm"]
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
        ratios.append(statistics.mean(g) / statistics.mean(f))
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
    args = parser.parse_args()

    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        codes = {corner: pool.submit(simulate_codes, corner, args.folder) for corner in args.corners}
        startup = {corner: pool.submit(simulate_startup, corner, args.folder)
                   for corner in args.corners}
        samples = {seed: pool.submit(simulate_sample, seed, args.folder)
                   for seed in range(1, args.samples + 1)}
        lines = []
        for corner in args.corners:
            lines += report_codes(corner, codes[corner].result())
            lines += report_startup(corner, startup[corner].result())
        if samples:
            lines += report_samples({seed: run.result() for seed, run in samples.items()})
    print("\n".join(lines))


if __name__ == "__main__":
    main()
