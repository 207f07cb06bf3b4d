#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ota_cells.py : transconductors of the section, each alone
# ------------------------------------------------------------------------------

import argparse
import math
import statistics
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from rathmo import spice, trim  # noqa: E402

CORNERS       = ("tt", "slow_cold", "fast_hot")
TEMPERATURES  = (0, 27, 70)
F_CODE        = 14
G_CODE        = 4
IW_IF         = 0.073       # ibw over If, as the gm servo delivers it
PROBE_HZ      = 118.0
LOW_HZ        = 1.0
THD_HZ        = 120.0
THD_PERIODS   = 6           # the first is dropped
THD_POINTS    = 400         # a period
HARMONICS     = 9
NOISE_LOW     = 1.0         # Hz
NOISE_HIGH    = 1e3         # Hz
OFFSET_STEP   = 2e-3        # V
SEEDS         = 30
PARALLEL_RUNS = 2
CELLS         = ROOT / "cells"

# One bench instance of a cell: its subcircuit, the kind of its tail bias, the
# tail master's current and the load diode's current as multiples of If, and
# the peak differential input it carries in S3 at 200 mV output.
IF_TAIL = 2 * IW_IF
IG_UNIT = float(trim.gain_current(G_CODE)) / 4
INSTANCES = {
    "ota_in":       dict(cell="ota_in",  tail="n", ib=IG_UNIT, vctl=IG_UNIT,     peak=0.0225),
    "ota_int":      dict(cell="ota_int", tail="p", ib=IF_TAIL, vctl=2 * IF_TAIL, peak=0.200),
    "ota_fb_out":   dict(cell="ota_fb",  tail="p", ib=IF_TAIL, vctl=2 * IF_TAIL, peak=0.200),
    "ota_fb_int":   dict(cell="ota_fb",  tail="p", ib=IF_TAIL, vctl=2 * IF_TAIL, peak=0.046),
}
SMALL_SIGNAL = ("ota_in", "ota_int", "ota_fb_out")

# tail master and load diode, one unit of the section each
MASTERS = {
    "p": "sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "n": "sky130_fd_pr__nfet_01v8 W=0.68 L=20 ad=0.20 as=0.20 pd=1.94 ps=1.94",
}
LOAD_DIODE = "sky130_fd_pr__pfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58"


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def reference(multiple):
    """Current of a PTAT multiple of If, as a B-source expression."""
    i_f = float(trim.f0_current(F_CODE))
    return f"{multiple * i_f:.6g}*10n*(temper+273.15)/300.15"


def instance(tag, settings):
    """One cell with its bias, its inputs about vcm and its outputs held at vcm."""
    half = settings["peak"] / 2
    if settings["tail"] == "p":
        tail = (f"Bib_{tag} ib_{tag} 0 i={{{reference(settings['ib'])}}}\n"
                f"XMB_{tag} ib_{tag} ib_{tag} vdd vdd {MASTERS['p']}\n")
    else:
        tail = (f"Bib_{tag} vdd ib_{tag} i={{{reference(settings['ib'])}}}\n"
                f"XMB_{tag} ib_{tag} ib_{tag} 0 0 {MASTERS['n']}\n")
    return f"""* {tag}
{tail}Bvc_{tag} vctl_{tag} 0 i={{{reference(settings['vctl'])}}}
XMC_{tag} vctl_{tag} vctl_{tag} vdd vdd {LOAD_DIODE}
Vip_{tag} ip_{tag} cm dc 0 ac 0.5 sin(0 {half:.6g} {THD_HZ:g})
Vin_{tag} in_{tag} cm dc 0 ac 0.5 180 sin(0 {-half:.6g} {THD_HZ:g})
Vop_{tag} op_{tag} cm 0
Von_{tag} on_{tag} cm 0
Hop_{tag} hop_{tag} 0 Vop_{tag} 1
Hon_{tag} hon_{tag} 0 Von_{tag} 1
X_{tag} ip_{tag} in_{tag} op_{tag} on_{tag} vctl_{tag} ib_{tag} vdd 0 {settings['cell']}
"""


def deck(corner, temp, control, tags, seed=None):
    settings = spice.corner_settings(corner)
    header = spice.corner_header(corner, temp=temp, mismatch=seed is not None, seed=seed or 1)
    cells = "".join(f".include {CELLS / name}.spice\n" for name in
                    sorted({INSTANCES[tag]['cell'] for tag in tags}))
    parts = "".join(instance(tag, INSTANCES[tag]) for tag in tags)
    return f"""* section transconductors, {corner} at {temp} C
{header}
{cells}
Vdd vdd 0 {settings['vdd']}

* vcm from a PMOS diode at 0.02 Iref as the bias makes it, buffered
Bvcm vdd vcmr i={{0.02*10n*(temper+273.15)/300.15}}
XMVCM 0 0 vcmr vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ecm cm 0 vcmr 0 1

{parts}
.option gmin=1e-15

.control
set num_threads=1
{control}
.endc
.end
"""


def difference(tag):
    return f"(i(vop_{tag}) - i(von_{tag}))"


def small_signal_control(tags):
    lines = ["op", "let level = v(vcmr)", 'echo "vcm_v = $&level"']
    for tag in tags:
        lines += [f"let dc = {difference(tag)}", f'echo "{tag}_idiff = $&dc"']
    for hz, name in ((LOW_HZ, "low"), (PROBE_HZ, "probe")):
        lines.append(f"ac lin 1 {hz:g} {hz:g}")
        for tag in tags:
            lines += [f"let y = {difference(tag)}",
                      f"let part = real(y)", f'echo "{tag}_{name}_re = $&part"',
                      f"let part = imag(y)", f'echo "{tag}_{name}_im = $&part"']
    # ngspice numbers the noise plots after its own gmin steps, so the
    # integrated plot is taken as the current one and the spectrum as the one
    # before it.
    for tag in tags:
        lines += [f"noise v(hop_{tag},hon_{tag}) vip_{tag} dec 20 {NOISE_LOW:g} {NOISE_HIGH:g} 1",
                  f"let total = onoise_total", f'echo "{tag}_noise_total = $&total"',
                  "setplot previous",
                  f"wrdata noise_{tag}.txt onoise_spectrum"]
    return "\n".join(lines) + "\n"


def thd_control(tags):
    period = 1 / THD_HZ
    step = period / THD_POINTS
    stop = period * THD_PERIODS
    return (f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
            f"linearize\n"
            f"wrdata thd.txt {' '.join(difference(tag) for tag in tags)}\n")


def offset_control(tags):
    lines = []
    for name, level in (("zero", 0.0), ("step", OFFSET_STEP)):
        for tag in tags:
            lines += [f"alter vip_{tag} dc={level / 2:.6g}", f"alter vin_{tag} dc={-level / 2:.6g}"]
        lines.append("op")
        for tag in tags:
            lines += [f"let dc = {difference(tag)}", f'echo "{tag}_{name} = $&dc"']
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def need(found, key, run):
    if key not in found or not math.isfinite(found[key]):
        raise RuntimeError(f"{run}: no value for {key}")
    return found[key]


def thd(times, current):
    """THD of one current over the whole periods after the first, from an FFT."""
    period = 1 / THD_HZ
    keep = times >= period - 1e-12
    samples = current[keep][:THD_POINTS * (THD_PERIODS - 1)]
    if len(samples) < THD_POINTS * (THD_PERIODS - 1):
        raise RuntimeError("transient too short for the THD window")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    base = THD_PERIODS - 1
    fundamental = spectrum[base]
    harmonics = [spectrum[base * k] for k in range(2, HARMONICS + 1)]
    return math.sqrt(sum(value ** 2 for value in harmonics)) / fundamental


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def judge_small_signal(record, name, found, folder):
    corner, temp = name.split(".")[:2]
    for tag in SMALL_SIGNAL:
        low = complex(need(found, f"{tag}_low_re", name), need(found, f"{tag}_low_im", name))
        probe = complex(need(found, f"{tag}_probe_re", name),
                        need(found, f"{tag}_probe_im", name))
        lag = -math.degrees(np.angle(probe / low))
        total = need(found, f"{tag}_noise_total", name)
        key = f"{corner}.{temp}.{tag}"
        record.put(f"{key}.gm_ns", abs(probe) * 1e9)
        record.put(f"{key}.lag_deg", lag)
        record.put(f"{key}.noise_in_uv", total / abs(probe) * 1e6)
        data = np.loadtxt(folder / name / f"noise_{tag}.txt")
        for hz in (10.0, PROBE_HZ):
            density = np.interp(math.log(hz), np.log(data[:, 0]), data[:, 1])
            record.put(f"{key}.noise_{hz:.0f}hz_fa", density * 1e15)


def judge_thd(record, name, folder):
    corner = name.split(".")[0]
    data = np.loadtxt(folder / name / "thd.txt")
    for index, tag in enumerate(INSTANCES):
        record.put(f"{corner}.thd.{tag}_pct", thd(data[:, 0], data[:, 1 + 2 * index]) * 100)


def judge_offsets(record, corner, found_by_seed):
    for tag in INSTANCES:
        if tag == "ota_fb_int":
            continue
        offsets = []
        for seed, found in sorted(found_by_seed.items()):
            run = f"{corner}.seed{seed}"
            zero = need(found, f"{tag}_zero", run)
            step = need(found, f"{tag}_step", run)
            offsets.append(-zero * OFFSET_STEP / (step - zero) * 1e3)
        record.put(f"{corner}.offset.{tag}_mean_mv", statistics.mean(offsets))
        record.put(f"{corner}.offset.{tag}_sigma_mv", statistics.stdev(offsets))
        record.put(f"{corner}.offset.{tag}_largest_mv", max(offsets, key=abs))


def main():
    parser = argparse.ArgumentParser(description="Transconductors of the section alone.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch draws a corner")
    parser.add_argument("--folder", type=Path, help="run folder, a new temporary one if not given")
    arguments = parser.parse_args()
    folder = arguments.folder or Path(tempfile.mkdtemp(prefix="ota_cells_"))

    tags = list(INSTANCES)
    jobs = []
    for corner in arguments.corners:
        for temp in TEMPERATURES:
            jobs.append((f"{corner}.{temp}.small", deck(corner, temp,
                         small_signal_control(SMALL_SIGNAL), SMALL_SIGNAL), folder))
        trim_temp = spice.corner_settings(corner)["temp"]
        jobs.append((f"{corner}.thd", deck(corner, trim_temp, thd_control(tags), tags), folder))
        offset_tags = [tag for tag in tags if tag != "ota_fb_int"]
        jobs += [(f"{corner}.seed{seed}", deck(corner, trim_temp, offset_control(offset_tags),
                                               offset_tags, seed=seed), folder)
                 for seed in range(1, arguments.seeds + 1)]
    results = spice.run_jobs(jobs, PARALLEL_RUNS)

    record = spice.Record()
    seeds = {corner: {} for corner in arguments.corners}
    for name, found, error in results:
        if error:
            record.fail(name, error)
            continue
        try:
            if name.endswith(".small"):
                judge_small_signal(record, name, found, folder)
            elif name.endswith(".thd"):
                judge_thd(record, name, folder)
            else:
                corner, seed = name.split(".seed")
                seeds[corner][int(seed)] = found
        except (RuntimeError, OSError, ValueError) as error:
            record.fail(name, str(error))
    for corner, found_by_seed in seeds.items():
        if arguments.seeds < 2:
            continue
        if len(found_by_seed) < arguments.seeds:
            record.fail(f"{corner}.offset", f"{len(found_by_seed)} of {arguments.seeds} seeds ran")
            continue
        try:
            judge_offsets(record, corner, found_by_seed)
        except RuntimeError as error:
            record.fail(f"{corner}.offset", str(error))
    return record.report()


if __name__ == "__main__":
    sys.exit(main())
