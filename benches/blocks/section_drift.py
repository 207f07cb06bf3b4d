#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# section_drift.py : K and f0 of S1 over temperature and supply
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from rathmo import measure, response, spice, trim  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD  = 1.8
TEMPS     = (0, 27, 70)
VDDS      = (1.6, 1.8, 2.0)
RESCAP    = {"tt": "typical", "ss": "high", "ff": "low"}
LEAVES    = ("trim_dac", "ota_in", "ota_fb", "ota_int", "cmfb", "comparator",
             "gm_servo", "vcm_buffer", "test_buffer")
PARENTS   = ("bpf_core", "bpf_section", "bias", "rathmo")
SECTION   = "v(xdut.o1p,xdut.o1n)"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def includes(cells):
    names = [name for name in LEAVES if (cells / f"{name}.spice").exists()] + list(PARENTS)
    return "".join(f".include {cells / name}.spice\n" for name in names)


def deck(cells, process, temp, vdd, f_code, g_code, mismatch, seed, nodeset=""):
    head = spice.header(process=process, temp=temp, vdd=vdd, rescap=RESCAP[process],
                        mismatch=mismatch, seed=seed)
    return f"""section drift at {process} {temp} C {vdd} V
{head}{includes(cells)}
{spice.standard_cell("sky130_fd_sc_hd__inv_1")}

* supplies and reference
Vdd   vdd 0 {vdd}
Vref  aux 0 {vdd}
Biref aux iref i={{10n*(temper+273.15)/300.15}}

Vsig sig 0 dc 0 ac 1
{spice.application_network(0)}
* trim code
{spice.trim_pins(f_code, "f", vdd)}{spice.trim_pins(g_code, "g", vdd)}
Xdut inp inn thp thn iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 0 tp tn sense vcm vdd 0 rathmo
Xload sense 0 0 vdd vdd senseb sky130_fd_sc_hd__inv_1
.option gmin=1e-15
{nodeset}
.control
set num_threads=1
op
let cm_out = (v(xdut.o1p)+v(xdut.o1n))/2 - v(vcm)
let cm_int = (v(xdut.xs1.intp)+v(xdut.xs1.intn))/2 - v(vcm)
echo "vcm_v = $&v(vcm)"
echo "cm_out_v = $&cm_out"
echo "cm_int_v = $&cm_int"
print all > nodes.txt
ac dec 100 5 3k
let gain = mag({SECTION}/v(inp,inn))
wrdata section.txt gain
.endc
.end
"""


def simulate(folder, name, text):
    folder = Path(folder) / name
    found = spice.figures(spice.run(text, folder, "section"))
    for key in ("vcm_v", "cm_out_v", "cm_int_v"):
        if key not in found or not math.isfinite(found[key]):
            raise spice.SimulationError(f"{name}: no value for {key}")
    if max(abs(found["cm_out_v"]), abs(found["cm_int_v"])) > 0.05:
        raise spice.SimulationError(f"{name}: common modes off vcm, operating point suspect")
    data = np.loadtxt(folder / "section.txt")
    band = measure.band(data[:, 0], data[:, 1])
    return dict(k=band["gain_mid"], f0=band["f_peak_hz"], vcm=found["vcm_v"],
                nodes=folder / "nodes.txt")


def nodeset(path):
    """Node voltages of a settled run as a .nodeset card.

    Newton's method from zero falls into a dead state of the servo at 0 C and
    1.8 V or more, while a supply ramp in transient reaches the working point.
    Every point of the sweep therefore starts from the 27 C, 1.8 V solution.
    """
    pairs = []
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if not value or name.startswith("@") or "#" in name or name in ("cm_out", "cm_int"):
            continue
        pairs.append(f"+ v({name})={float(value):.6g}")
    return ".nodeset\n" + "\n".join(pairs) + "\n"


# ------------------------------------------------------------------------------
# Trim and sweep
# ------------------------------------------------------------------------------

def section_codes(k, f0):
    """Codes that bring S1 nearest to the nominal f0 and K, by the DAC laws."""
    start = trim.START_CODE
    f_scale = trim.f0_scale(trim.CODES) / trim.f0_scale(start)
    k_scale = (trim.gain_scale(trim.CODES) / trim.gain_scale(start)) ** (1 / response.SECTIONS)
    f_code = int(np.argmin(abs(np.log(f0 * f_scale / response.F0_HZ))))
    g_code = int(np.argmin(abs(np.log(k * k_scale / response.K))))
    return f_code, g_code


def main():
    parser = argparse.ArgumentParser(description="K and f0 of S1 with the whole bias.")
    parser.add_argument("--cells", default=str(spice.ROOT / "cells"))
    parser.add_argument("--process", default="tt", choices=sorted(RESCAP))
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "blocks" / "section_drift"))
    parser.add_argument("--codes", type=int, nargs=2, metavar=("F", "G"),
                        help="hold these codes instead of trimming S1")
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed, 0 for none")
    args = parser.parse_args()
    cells = Path(args.cells).resolve()
    folder = Path(args.folder) / f"{args.process}_seed{args.seed}"
    mismatch = args.seed > 0

    def run(temp, vdd, f_code, g_code, tag, seed_nodes=""):
        text = deck(cells, args.process, temp, vdd, f_code, g_code, mismatch, max(args.seed, 1),
                    seed_nodes)
        return simulate(folder, tag, text)

    if args.codes:
        f_code, g_code = args.codes
    else:
        start = run(TRIM_TEMP, TRIM_VDD, trim.START_CODE, trim.START_CODE, "start")
        f_code, g_code = section_codes(start["k"], start["f0"])
        print(f"start_k = {start['k']:.5g}")
        print(f"start_f0_hz = {start['f0']:.5g}")
    print(f"f_code = {f_code}")
    print(f"g_code = {g_code}")

    # reference point first, its solution seeds the others
    results = {(TRIM_TEMP, TRIM_VDD): run(TRIM_TEMP, TRIM_VDD, f_code, g_code,
                                          f"t{TRIM_TEMP}_v{TRIM_VDD}")}
    seed_nodes = nodeset(results[(TRIM_TEMP, TRIM_VDD)]["nodes"])

    # two ngspice runs at a time
    points = [(temp, vdd) for temp in TEMPS for vdd in VDDS if (temp, vdd) not in results]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {point: pool.submit(run, *point, f_code, g_code, f"t{point[0]}_v{point[1]}",
                                   seed_nodes)
                for point in points}
        results.update({point: job.result() for point, job in runs.items()})

    reference = results[(TRIM_TEMP, TRIM_VDD)]
    k_worst = f0_worst = 0.0
    for (temp, vdd), value in results.items():
        k_pct = 100 * (value["k"] / reference["k"] - 1)
        f0_pct = 100 * (value["f0"] / reference["f0"] - 1)
        k_worst = max(k_worst, abs(k_pct))
        f0_worst = max(f0_worst, abs(f0_pct))
        tag = f"t{temp}_v{vdd:.1f}".replace(".", "p")
        print(f"{tag}_k = {value['k']:.5g}")
        print(f"{tag}_f0_hz = {value['f0']:.5g}")
        print(f"{tag}_k_pct = {k_pct:+.3f}")
        print(f"{tag}_f0_pct = {f0_pct:+.3f}")
        print(f"{tag}_vcm_v = {value['vcm']:.4f}")
    print(f"k_drift_max_pct = {k_worst:.3f}")
    print(f"f0_drift_max_pct = {f0_worst:.3f}")


if __name__ == "__main__":
    main()
