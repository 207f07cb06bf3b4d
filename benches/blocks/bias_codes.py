# ------------------------------------------------------------------------------
# bias_codes.py : bias outputs, vcm and supply current over trim codes
# ------------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from rathmo import spice  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = (0, 16, 31)
OUTPUTS = ("ibf1", "ibf2", "ibf3", "ibg1", "ibg2", "ibg3", "ibc")
LOAD = "sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def iref_na(temp):
    return 10.0 * (temp + 273.15) / 300.15


def if_formula(iref, f_code):
    return iref * (0.69 + 0.02 * f_code)


def ig_formula(i_f, g_code):
    return i_f * (0.922 + 0.005 * g_code)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def testbench(corner):
    settings = spice.CORNERS[corner]
    lines = [f"bias codes at {corner}",
             spice.corner_header(corner),
             spice.cell_includes(["trim_dac", "bias"]),
             ".option gmin=1e-15",
             "",
             "Vdd vdd 0 {vdd}",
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
              "XDUT iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 ibf1 ibf2 ibf3 ibg1 ibg2 ibg3 ibc"
              " vcm vdd_bias 0 bias",
              "",
              ".control",
              "set num_threads=1"]
    return lines


def set_code(prefix, code, vdd):
    return [f"alter V{prefix}{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]


def operating_point(tag):
    # Each figure is echoed from a fresh op, so a failed op leaves no stale value.
    lines = ["op"]
    for name in OUTPUTS:
        lines.append(f'echo "{tag}_{name} = $&i(Vm_{name})"')
    lines.append(f'echo "{tag}_vcm = $&v(vcm)"')
    return lines


def control(corner, sweeps):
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


def simulate(corner, folder, sweeps):
    deck = testbench(corner) + control(corner, sweeps) + [".endc", ".end", ""]
    log = spice.run("\n".join(deck), Path(folder) / corner, name="bias_codes")
    return spice.figures(log)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def report(corner, values, sweeps):
    out = []

    def put(name, value, form="{:.4g}"):
        out.append(f"{corner}_{name} = {form.format(value)}")

    iref = iref_na(spice.CORNERS[corner]["temp"])
    for f_code in CODES:
        for g_code in CODES:
            tag = f"f{f_code}_g{g_code}"
            need = [f"{tag}_{name}" for name in OUTPUTS] + [f"{tag}_vcm"]
            missing = [name for name in need if name not in values]
            if missing:
                raise spice.SimulationError(f"{corner}: no figure for {', '.join(missing)}")
            i_f = [1e9 * values[f"{tag}_ibf{k}"] for k in (1, 2, 3)]
            i_g = [1e9 * values[f"{tag}_ibg{k}"] for k in (1, 2, 3)]
            i_c = 1e9 * values[f"{tag}_ibc"]
            mean_f = sum(i_f) / 3
            mean_g = sum(i_g) / 3
            want_f = if_formula(iref, f_code)
            for k in range(3):
                put(f"{tag}_ibf{k + 1}_na", i_f[k])
                put(f"{tag}_ibg{k + 1}_na", i_g[k])
            put(f"{tag}_ibc_na", i_c)
            put(f"{tag}_if_err_pct", 100 * (mean_f / want_f - 1), "{:.3f}")
            put(f"{tag}_ig_err_pct", 100 * (mean_g / ig_formula(mean_f, g_code) - 1), "{:.3f}")
            put(f"{tag}_ig_abs_err_pct", 100 * (mean_g / ig_formula(want_f, g_code) - 1), "{:.3f}")
            put(f"{tag}_copy_spread_pct",
                100 * max((max(i_f) - min(i_f)) / mean_f, (max(i_g) - min(i_g)) / mean_g), "{:.3f}")
            put(f"{tag}_ibc_err_pct", 100 * (i_c / iref - 1), "{:.3f}")
            put(f"{tag}_vcm", values[f"{tag}_vcm"], "{:.4f}")
    for name in ("idd", "vcm_settled"):
        if name not in values:
            raise spice.SimulationError(f"{corner}: no figure for {name}")
    put("idd_na", 1e9 * values["idd"], "{:.2f}")
    put("vcm_settled", values["vcm_settled"], "{:.4f}")

    if sweeps:
        for prefix, base in (("f", 0.02 * iref), ("g", 0.005 * if_formula(iref, 0))):
            curve = [values.get(f"sweep_{prefix}{code}") for code in range(32)]
            if None in curve:
                raise spice.SimulationError(f"{corner}: {prefix} sweep incomplete")
            curve = [1e9 * value for value in curve]
            steps = [(curve[code + 1] - curve[code]) for code in range(31)]
            lsb = (curve[31] - curve[0]) / 31
            put(f"{prefix}_lsb_na", lsb)
            put(f"{prefix}_lsb_err_pct", 100 * (lsb / base - 1), "{:.2f}")
            put(f"{prefix}_monotonic", float(min(steps) > 0), "{:.0f}")
            put(f"{prefix}_dnl_min_lsb", min(steps) / lsb - 1, "{:.3f}")
            put(f"{prefix}_dnl_max_lsb", max(steps) / lsb - 1, "{:.3f}")
            for bit in range(5):
                put(f"{prefix}_bit{bit}_weight", (curve[1 << bit] - curve[0]) / lsb, "{:.3f}")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "blocks" / "bias_codes"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args()

    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {corner: pool.submit(simulate, corner, args.folder, corner == "tt")
                for corner in args.corners}
        results = {corner: run.result() for corner, run in runs.items()}
    for corner in args.corners:
        print("\n".join(report(corner, results[corner], corner == "tt")))


if __name__ == "__main__":
    main()
