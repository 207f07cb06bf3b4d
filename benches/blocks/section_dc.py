#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# section_dc.py : section response, offsets and internal node DC
# ------------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from rathmo import spice  # noqa: E402

CORNERS         = ("tt", "slow_cold", "fast_hot")
CELLS           = ["ota_in", "ota_int", "ota_fb", "cmfb", "trim_dac", "comparator",
                   "gm_servo", "vcm_buffer", "test_buffer", "bpf_core", "bpf_section",
                   "bias", "rathmo"]
F_CODE          = 9
G_CODE          = 4
THRESHOLD       = 0.2       # V, thp - thn
LEAD            = 1e3       # ohm

# input DC sweep of S1, both signs
SWEEP_STEP      = 2.5e-3    # V
SWEEP_TOP       = 60e-3     # V
AC_POINTS       = 200       # a decade
AC_START        = 10.0      # Hz
AC_STOP         = 2e3       # Hz

# The section keeps its response while the peak stays within these of its
# value at zero input DC.
PEAK_SHIFT      = 0.05      # of the peak frequency
GAIN_SHIFT      = 0.5       # dB

# mismatch samples at tt
SEEDS           = 32
MINIMUM_SEEDS   = 30
INPUT_DC        = (0.0, 5e-3, -5e-3)   # V, the application keeps inp - inn within 5 mV
PARALLEL_RUNS   = 2

# threshold mismatch of the kit (pm3), mV um
A_VT            = {"pfet": 5.856, "nfet": 3.356}

# Offset terms of OTA2: the devices of each side of a matched group, and the
# group's probe shift. The gates of one side move up by half the shift and
# the other side down by half, on the nominal part.
GROUPS = {
    "pair":          ("XMI1", "XMI2"),
    "degeneration":  ("XMD1", "XMD2"),
    "tails":         ("XMT1", "XMT2"),
    "mirror diodes": ("XMN1", "XMN2"),
    "mirror copies": ("XMN3", "XMN4"),
    "loads":         ("XML1", "XML2"),
}
PROBE_SHIFT     = 1e-3      # V


SECTIONS = (("s1", "xdut.o1", "xdut.xs1.int"),
            ("s2", "xdut.o2", "xdut.xs2.int"),
            ("s3", "xdut.o3", "xdut.xs3.int"))


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def cells(replace=None):
    """Cell includes, with one cell's text swapped in where given."""
    text = ""
    for name in CELLS:
        if replace and name in replace:
            text += replace[name]
        else:
            text += f".include {ROOT / 'cells' / name}.spice\n"
    return text


def deck(corner, control, seed=None, replace=None, reference=None):
    """The channel at mid codes.

    The threshold is a floating source on the vcm pin. With reference given,
    it sits on a fixed source at that voltage instead, which leaves vcm
    unloaded by the comparator's input capacitance.
    """
    vdd = spice.CORNERS[corner]["vdd"]
    if reference is None:
        threshold = (f"Vthp  thp  vcm dc {THRESHOLD / 2}\n"
                     f"Vthn  thn  vcm dc {-THRESHOLD / 2}\n")
    else:
        threshold = (f"Vthp  thp  0 dc {reference + THRESHOLD / 2:.6f}\n"
                     f"Vthn  thn  0 dc {reference - THRESHOLD / 2:.6f}\n")
    if seed is None:
        header = spice.corner_header(corner)
    else:
        header = spice.corner_header(corner, mismatch=True, seed=seed)
    return f"""* section DC bench, {corner}
{header}
{cells(replace)}
{spice.standard_cell("sky130_fd_sc_hd__inv_1")}
.option gmin=1e-15

* supplies and reference
Vdd   vdd  0 {vdd}
Vref  aux  0 {vdd}
Vld   vld  0 {vdd}
Biref aux  iref i={{10n*(temper+273.15)/300.15}}

* input on the vcm pin through the leads
Vsp   sp   vcm dc 0 ac 0.5
Vsn   sn   vcm dc 0 ac -0.5
Rlp   sp   inp {LEAD:g}
Rln   sn   inn {LEAD:g}

* threshold
{threshold}

* fixed code
{spice.trim_pins(F_CODE, "f", vdd)}{spice.trim_pins(G_CODE, "g", vdd)}
Xdut  inp inn thp thn iref f0 f1 f2 f3 f4 g0 g1 g2 g3 g4 0 tp tn sense vcm vdd 0 rathmo
Xload sense 0 0 vld vld senseb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
{control}
.endc
.end
"""


def input_dc(vd):
    return f"alter vsp dc={vd / 2:.6g}\nalter vsn dc={-vd / 2:.6g}\n"


def operating_point(tag, sections=SECTIONS):
    """op, then each node pair's differential and common-mode DC."""
    lines = ["op"]
    for name, out, internal in sections:
        for kind, node in (("out", out), ("int", internal)):
            lines += [f"let d = v({node}p) - v({node}n)",
                      f"let c = (v({node}p) + v({node}n))/2 - v(vcm)",
                      f'echo "{tag}_{name}_{kind}_v = $&d"',
                      f'echo "{tag}_{name}_{kind}_cm_v = $&c"']
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def sweep_steps():
    """Input DC steps, zero first, then outwards on each side."""
    count = int(round(SWEEP_TOP / SWEEP_STEP))
    return [0.0] + [sign * i * SWEEP_STEP for sign in (1, -1) for i in range(1, count + 1)]


def vcm_deck(corner):
    return deck(corner, 'op\nlet level = v(vcm)\necho "vcm_v = $&level"\n')


def sweep_deck(corner, reference=None):
    control = ""
    for i, vd in enumerate(sweep_steps()):
        control += input_dc(vd)
        control += operating_point(f"step{i}", SECTIONS[:1])
        control += (f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}\n"
                    f"wrdata step{i}.txt mag(v(xdut.o1p,xdut.o1n))\n")
    return deck(corner, control, reference=reference)


def sample_deck(seed):
    control = ""
    for i, vd in enumerate(INPUT_DC):
        control += input_dc(vd) + operating_point(f"dc{i}")
    return deck("tt", control, seed=seed)


def probe_cell(group):
    """ota_int with the gates of one group's two sides shifted apart."""
    side_a, side_b = GROUPS[group]
    text = (ROOT / "cells" / "ota_int.spice").read_text()
    out = []
    sources = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            name = words[0].upper()
            sign = 0
            if re.fullmatch(side_a + r"[A-Z]?[0-9]?", name):
                sign = 1
            elif re.fullmatch(side_b + r"[A-Z]?[0-9]?", name):
                sign = -1
            if sign:
                gate = f"g_{name.lower()}"
                sources.append(f"Vprobe_{name.lower()} {gate} {words[2]} "
                               f"dc {sign * PROBE_SHIFT / 2:.6g}")
                words[2] = gate
                line = " ".join(words)
        if line.startswith(".ends"):
            out += sources
        out.append(line)
    return "\n".join(out) + "\n"


def probe_deck(group):
    control = operating_point("probe", SECTIONS[:1])
    replace = None if group is None else {"ota_int": probe_cell(group)}
    return deck("tt", control, replace=replace)


def side_areas(group):
    """Gate area of each side of a group and its device kind."""
    text = (ROOT / "cells" / "ota_int.spice").read_text()
    areas = []
    kinds = set()
    for prefix in GROUPS[group]:
        area = 0.0
        for line in text.splitlines():
            words = line.split()
            if not words or not re.fullmatch(prefix + r"[A-Z]?[0-9]?", words[0].upper()):
                continue
            width = float(re.search(r"\bW=([0-9.]+)", line).group(1))
            length = float(re.search(r"\bL=([0-9.]+)", line).group(1))
            area += width * length
            kinds.add("pfet" if "pfet" in words[5] else "nfet")
        if area == 0.0:
            raise RuntimeError(f"no device {prefix} in ota_int")
        areas.append(area)
    if len(kinds) != 1:
        raise RuntimeError(f"group {group} mixes device kinds")
    return areas, kinds.pop()


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def peak(path):
    """Peak frequency and gain of a written AC magnitude, parabola in log f.

    None where the largest gain lies at an end of the sweep, which is where
    a section has collapsed into a low-pass or high-pass.
    """
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 5:
        raise RuntimeError(f"no AC data in {path}")
    frequency, gain = data[:, 0], 20 * np.log10(data[:, 1])
    i = int(np.argmax(gain))
    if i == 0 or i == len(gain) - 1:
        return None
    x = np.log10(frequency[i - 1:i + 2])
    y = gain[i - 1:i + 2]
    a, b, c = np.polyfit(x, y, 2)
    top = -b / (2 * a)
    return 10 ** top, np.polyval([a, b, c], top)


def crossing(x0, x1, y0, y1, limit):
    """Where a quantity rising past limit between two steps crosses it."""
    if y1 == y0:
        return x1
    return x0 + (limit - y0) * (x1 - x0) / (y1 - y0)


def working_range(steps):
    """Internal node DC at the first step where the response moves too far.

    steps: (input DC, internal DC, internal common mode, peak Hz, peak dB)
    from zero input outwards on one side. The frequency and gain shifts are
    interpolated to their limits between the last step inside and the first
    outside, and the internal node levels are read at the input DC nearer
    zero. A collapsed step ends the range at the step before it.
    """
    reference_f, reference_g = steps[0][3], steps[0][4]

    def shifts(step):
        if step[3] is None:
            return math.inf, math.inf
        return abs(step[3] / reference_f - 1) / PEAK_SHIFT, abs(step[4] - reference_g) / GAIN_SHIFT

    for previous, step in zip(steps, steps[1:]):
        before, after = shifts(previous), shifts(step)
        if max(after) <= 1:
            continue
        limits = [previous[0] if math.isinf(a) else crossing(previous[0], step[0], b, a, 1.0)
                  for b, a in zip(before, after) if a > 1]
        vd = min(limits, key=abs)
        span = [previous[0], step[0]]
        if span[0] > span[1]:
            span.reverse()
            previous, step = step, previous
        internal = np.interp(vd, span, [previous[1], step[1]])
        common = np.interp(vd, span, [previous[2], step[2]])
        return vd, internal, common
    return None


def need(found, key, run):
    if key not in found or not math.isfinite(found[key]):
        raise RuntimeError(f"{run}: no value for {key}")
    return found[key]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def judge_sweep(record, name, found, folder):
    """Working range on both sides; the smaller internal node DC of the two."""
    steps = []
    for i, vd in enumerate(sweep_steps()):
        internal = need(found, f"step{i}_s1_int_v", name)
        common = need(found, f"step{i}_s1_int_cm_v", name)
        found_peak = peak(folder / name / f"step{i}.txt")
        if i == 0 and found_peak is None:
            raise RuntimeError(f"{name}: no band-pass peak at zero input DC")
        frequency, gain = found_peak or (None, None)
        steps.append((vd, internal, common, frequency, gain))
        label = f"{name}.vin{vd * 1e3:g}mv"
        record.put(f"{label}_int_mv", internal * 1e3)
        if found_peak is None:
            record.put(f"{label}_collapsed", 1)
        else:
            record.put(f"{label}_peak_hz", frequency)
            record.put(f"{label}_peak_db", gain)

    sides = {"high": [steps[0]] + [step for step in steps if step[0] > 0],
             "low":  [steps[0]] + [step for step in steps if step[0] < 0]}
    smallest = math.inf
    for side, ordered in sides.items():
        limit = working_range(ordered)
        if limit is None:
            record.fail(f"{name}.range_{side}", "response never left its window up to "
                                                f"{SWEEP_TOP * 1e3:g} mV")
            continue
        vd, internal, common = limit
        record.put(f"{name}.range_{side}_vin_mv", vd * 1e3)
        record.put(f"{name}.range_{side}_int_mv", internal * 1e3)
        record.put(f"{name}.range_{side}_intp_vcm_mv", (common + internal / 2) * 1e3)
        record.put(f"{name}.range_{side}_intn_vcm_mv", (common - internal / 2) * 1e3)
        smallest = min(smallest, abs(internal))
    return smallest if math.isfinite(smallest) else None


def judge_samples(record, found_by_seed, seeds, working):
    offsets = {name: [] for name, _, _ in SECTIONS}
    internals = {name: [] for name, _, _ in SECTIONS}
    worst = []
    common_worst = 0.0
    for seed, found in sorted(found_by_seed.items()):
        run = f"tt.seed{seed}"
        largest = 0.0
        for name, _, _ in SECTIONS:
            common = need(found, f"dc0_{name}_int_cm_v", run) * 1e3
            common_worst = max(common_worst, abs(common))
            out = need(found, f"dc0_{name}_out_v", run) * 1e3
            internal = need(found, f"dc0_{name}_int_v", run) * 1e3
            offsets[name].append(out)
            internals[name].append(internal)
            record.put(f"{run}.{name}_out_mv", out)
            record.put(f"{run}.{name}_int_mv", internal)
            for i in range(len(INPUT_DC)):
                largest = max(largest, abs(need(found, f"dc{i}_{name}_int_v", run)) * 1e3)
        record.put(f"{run}.int_largest_mv", largest)
        worst.append(largest)
    if len(worst) < max(seeds, MINIMUM_SEEDS):
        record.fail("tt.samples", f"{len(worst)} of {seeds} seeds measured, "
                                  f"at least {MINIMUM_SEEDS} needed")
        return
    for name, _, _ in SECTIONS:
        record.put(f"tt.{name}_out_mean_mv", statistics.mean(offsets[name]))
        record.put(f"tt.{name}_out_sigma_mv", statistics.stdev(offsets[name]))
        record.put(f"tt.{name}_int_sigma_mv", statistics.stdev(internals[name]))
        record.put(f"tt.{name}_int_worst_mv", max(internals[name], key=abs))
    pooled = [value for name in offsets for value in offsets[name]]
    record.put("tt.section_out_sigma_mv", statistics.stdev(pooled))
    record.put("tt.int_largest_mv", max(worst))
    record.put("tt.int_cm_largest_mv", common_worst)
    if working is None:
        record.fail("tt.samples", "no working range to compare the internal nodes with")
        return
    outside = sum(1 for value in worst if value > working * 1e3)
    record.put("tt.range_int_mv", working * 1e3)
    record.put("tt.samples_outside_range", outside)


def judge_probes(record, found_by_group):
    base = need(found_by_group[None], "probe_s1_out_v", "probe") * 1e3
    total = 0.0
    for group in GROUPS:
        shifted = need(found_by_group[group], "probe_s1_out_v", f"probe {group}") * 1e3
        gain = (shifted - base) / (PROBE_SHIFT * 1e3)
        areas, kind = side_areas(group)
        sigma_vt = A_VT[kind] * math.sqrt(1 / areas[0] + 1 / areas[1])
        sigma = abs(gain) * sigma_vt
        key = group.replace(" ", "_")
        record.put(f"tt.term_{key}_gain", gain)
        record.put(f"tt.term_{key}_sigma_mv", sigma)
        total += sigma ** 2
    record.put("tt.term_total_sigma_mv", math.sqrt(total))


def run_job(job):
    """One job; a mismatch sample first finds its operating point at a larger gmin.

    Some draws have no DC solution at 1e-15 S from the kit's start values, and
    their node voltages at the larger gmin carry them to their own.
    """
    name, text, folder = job
    if ".seed" in name:
        try:
            text = spice.with_nodesets(text, Path(folder) / name, "deck")
        except spice.SimulationError as error:
            return name, {}, str(error)
    return spice.run_job((name, text, folder))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=CORNERS,
                        help="corners of the input DC sweep, none to skip it")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch draws at tt")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--no-probes", action="store_true", help="skip the offset terms")
    parser.add_argument("--folder", type=Path, help="run folder, a new temporary one if not given")
    arguments = parser.parse_args()
    folder = arguments.folder or Path(tempfile.mkdtemp(prefix="section_dc_"))

    # The comparator's input capacitance loads vcm from the threshold
    # sources, so each corner is swept once with the threshold on a fixed
    # source at the vcm operating point (the section alone) and, at tt,
    # once on the pin as the channel is built.
    levels = spice.run_jobs([(f"{corner}.vcm", vcm_deck(corner), folder)
                             for corner in arguments.corners], PARALLEL_RUNS)
    jobs = []
    for (name, found, error), corner in zip(levels, arguments.corners):
        if error or "vcm_v" not in found:
            print(f"FAILED {name}: {error or 'no vcm level'}", file=sys.stderr)
            return 1
        jobs.append((f"{corner}.sweep_fixed", sweep_deck(corner, found["vcm_v"]), folder))
        if corner == "tt":
            jobs.append((f"{corner}.sweep_pin", sweep_deck(corner), folder))
    if not arguments.no_probes:
        jobs.append(("tt.probe_none", probe_deck(None), folder))
        jobs += [(f"tt.probe_{group.replace(' ', '_')}", probe_deck(group), folder)
                 for group in GROUPS]
    seeds = range(arguments.first_seed, arguments.first_seed + arguments.seeds)
    jobs += [(f"tt.seed{seed}", sample_deck(seed), folder) for seed in seeds]

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(run_job, jobs))

    record = spice.Record()
    working = None
    found_by_seed = {}
    found_by_group = {}
    for name, found, error in results:
        if error:
            record.fail(name, error)
            continue
        corner, kind = name.split(".")
        try:
            if kind.startswith("sweep"):
                limit = judge_sweep(record, name, found, folder)
                if name == "tt.sweep_fixed":
                    working = limit
            elif kind.startswith("probe_"):
                group = kind[len("probe_"):].replace("_", " ")
                found_by_group[None if group == "none" else group] = found
            else:
                found_by_seed[int(kind[len("seed"):])] = found
        except RuntimeError as error:
            record.fail(name, str(error))
    if arguments.seeds:
        judge_samples(record, found_by_seed, arguments.seeds, working)
    if not arguments.no_probes:
        if len(found_by_group) == len(GROUPS) + 1:
            try:
                judge_probes(record, found_by_group)
            except RuntimeError as error:
                record.fail("tt.probe", str(error))
        else:
            record.fail("tt.probe", "not every probe run finished")

    return record.report()


if __name__ == "__main__":
    sys.exit(main())
