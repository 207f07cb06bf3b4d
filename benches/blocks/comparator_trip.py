#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comparator_trip.py : comparator trip points, delay, idle current, offset
# ------------------------------------------------------------------------------

import argparse
import statistics
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from rathmo import spice  # noqa: E402

CORNERS            = ("tt", "slow_cold", "fast_hot")
VCM                = 0.8       # V
THRESHOLD          = 0.2       # V, thp - thn
COMMON_MODE_SHIFTS = {"": 0.0, "_cm_p50": 0.05, "_cm_m50": -0.05}
SOURCE_RESISTANCE  = 1e6       # ohm
SETTLE             = 5e-3      # s

# slow differential ramp
RAMP_APPROACH      = 5e-3      # s
RAMP_START         = 0.180     # V
RAMP_TOP           = 0.225     # V
RAMP_END           = 0.150     # V
RAMP_RATE          = 0.5       # V/s

# 118 Hz sine
SINE_PEAK          = 0.220     # V
SINE_FREQUENCY     = 118.0     # Hz

# small overdrive held for a millisecond
HOLD_OVERDRIVE     = 2.5e-3    # V
HOLD_RISE          = 2e-3      # s
HOLD_TIME          = 1e-3      # s

# idle current
IDLE_HIGH_VD       = 0.3       # V
IDLE_WINDOW        = 15e-3     # s

OFFSET_SEEDS       = 30
MINIMUM_SEEDS      = 10
PARALLEL_RUNS      = 2



# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def bias_current(corner):
    """ibc, half the PTAT reference."""
    kelvin = spice.corner_settings(corner)["temp"] + 273.15
    return 0.5 * 10e-9 * kelvin / 300.15


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6f}" for t, v in points) + ")"


def differential_pwl(points, shift=0.0):
    """Sources for inp and inn from (time, vd) points around vcm + shift."""
    centre = VCM + shift
    positive = [(t, centre + vd / 2) for t, vd in points]
    negative = [(t, centre - vd / 2) for t, vd in points]
    return (f"Vinp inp_source 0 {pwl(positive)}\n"
            f"Vinn inn_source 0 {pwl(negative)}\n")


def deck(corner, stimulus, control, seed=None):
    vdd = spice.corner_settings(corner)["vdd"]
    if seed is None:
        header = spice.corner_header(corner)
    else:
        header = spice.corner_header(corner, mismatch=True, seed=seed)
    return f"""* comparator trip bench, {corner}
{header}
{spice.cell_includes(["comparator"])}
{spice.standard_cell("sky130_fd_sc_hd__inv_1")}
.option gmin=1e-15

* supplies, the bias and the load inverter on their own sources
Vdd    vdd    0 {vdd}
Vbias  vbias  0 {vdd}
Vlogic vlogic 0 {vdd}
Ibc    vbias  ib {bias_current(corner):.4e}

* filter output and threshold through a real source impedance
{stimulus}
Vthp thp_source 0 {VCM + THRESHOLD / 2}
Vthn thn_source 0 {VCM - THRESHOLD / 2}
Rinp inp_source inp {SOURCE_RESISTANCE:g}
Rinn inn_source inn {SOURCE_RESISTANCE:g}
Rthp thp_source thp {SOURCE_RESISTANCE:g}
Rthn thn_source thn {SOURCE_RESISTANCE:g}

Xdut  inp inn thp thn out ib vdd 0 comparator
Xload out 0 0 vlogic vlogic load sky130_fd_sc_hd__inv_1

.save v(inp) v(inn) v(out) i(Vdd)
.control
set num_threads=1
{control}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def ramp_deck(corner, shift=0.0, seed=None):
    # Settle at vd = 0, because the operating point inside the hysteresis
    # band can come up with out high.
    start = SETTLE + RAMP_APPROACH
    rise_end = start + (RAMP_TOP - RAMP_START) / RAMP_RATE
    fall_end = rise_end + (RAMP_TOP - RAMP_END) / RAMP_RATE
    points = [(0, 0.0), (SETTLE, 0.0), (start, RAMP_START), (rise_end, RAMP_TOP),
              (fall_end, RAMP_END)]
    half = spice.corner_settings(corner)["vdd"] / 2
    control = f"""tran 20u {fall_end:.6g}
let vd = v(inp) - v(inn)
meas tran out_start find v(out) at={start:.6g}
meas tran trip_rise find vd when v(out)={half} rise=1 td={SETTLE:.6g}
meas tran trip_fall find vd when v(out)={half} fall=1 td={SETTLE:.6g}"""
    return deck(corner, differential_pwl(points, shift), control, seed)


def idle_deck(corner):
    step = 2 * IDLE_WINDOW + SETTLE
    end = 2 * step
    points = [(0, 0.0), (step, 0.0), (step + 1e-3, IDLE_HIGH_VD), (end, IDLE_HIGH_VD)]
    control = f"""tran 50u {end:.6g}
meas tran out_low find v(out) at={step - 1e-4:.6g}
meas tran out_high find v(out) at={end - 1e-4:.6g}
meas tran supply_low avg i(Vdd) from={step - IDLE_WINDOW:.6g} to={step:.6g}
meas tran supply_high avg i(Vdd) from={end - IDLE_WINDOW:.6g} to={end:.6g}
print supply_low supply_high"""
    stimulus = differential_pwl(points)
    return deck(corner, stimulus, control)


def sine_deck(corner):
    end = SETTLE + 2 / SINE_FREQUENCY
    half = spice.corner_settings(corner)["vdd"] / 2
    stimulus = (f"Vinp inp_source 0 SIN({VCM} {SINE_PEAK / 2} {SINE_FREQUENCY} {SETTLE})\n"
                f"Vinn inn_source 0 SIN({VCM} {-SINE_PEAK / 2} {SINE_FREQUENCY} {SETTLE})\n")
    control = f"""tran 2u {end:.6g}
let vd = v(inp) - v(inn)
meas tran cross_rise when vd={THRESHOLD} rise=1 td={SETTLE:.6g}
meas tran out_rise when v(out)={half} rise=1 td={SETTLE:.6g}
meas tran out_rise_second when v(out)={half} rise=2 td={SETTLE:.6g}
meas tran release find vd when v(out)={half} fall=1 td={SETTLE:.6g}"""
    return deck(corner, stimulus, control)


def hold_deck(corner):
    top = THRESHOLD + HOLD_OVERDRIVE
    points = [(0, 0.0), (SETTLE, 0.0), (SETTLE + HOLD_RISE, top),
              (SETTLE + HOLD_RISE + HOLD_TIME, top),
              (SETTLE + 2 * HOLD_RISE + HOLD_TIME, 0.0)]
    end = points[-1][0] + 1e-3
    half = spice.corner_settings(corner)["vdd"] / 2
    control = f"""tran 2u {end:.6g}
let vd = v(inp) - v(inn)
meas tran cross_rise when vd={THRESHOLD} rise=1 td={SETTLE:.6g}
meas tran out_rise when v(out)={half} rise=1 td={SETTLE:.6g}"""
    return deck(corner, differential_pwl(points), control)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def need(record, found, name, keys):
    missing = [key for key in keys if key not in found]
    if missing:
        record.fail(name, "not measured: " + ", ".join(missing))
        return False
    return True


def ramp_trips(record, name, corner, found):
    vdd = spice.corner_settings(corner)["vdd"]
    if not need(record, found, name, ("out_start", "trip_rise", "trip_fall")):
        return None
    if found["out_start"] > 0.1 * vdd:
        record.fail(name, f"out high before the ramp ({found['out_start']:.3f} V)")
        return None
    return found["trip_rise"], found["trip_fall"]


def judge_ramp(record, corner, suffix, found):
    trips = ramp_trips(record, f"{corner}.trip{suffix}", corner, found)
    if trips is None:
        return
    rise, fall = trips
    record.put(f"{corner}.trip_rise{suffix}_mv", rise * 1e3)
    record.put(f"{corner}.trip_fall{suffix}_mv", fall * 1e3)
    record.put(f"{corner}.hysteresis{suffix}_mv", (rise - fall) * 1e3)


def judge_idle(record, corner, found):
    name = f"{corner}.idle"
    vdd = spice.corner_settings(corner)["vdd"]
    if not need(record, found, name, ("out_low", "out_high", "supply_low", "supply_high")):
        return
    if found["out_low"] > 0.1 * vdd or found["out_high"] < 0.9 * vdd:
        record.fail(name, f"out not at its rails ({found['out_low']:.3f} V, "
                          f"{found['out_high']:.3f} V)")
        return
    record.put(f"{corner}.supply_out_low_na", -found["supply_low"] * 1e9)
    record.put(f"{corner}.supply_out_high_na", -found["supply_high"] * 1e9)


def judge_sine(record, corner, found):
    name = f"{corner}.sine"
    keys = ("cross_rise", "out_rise", "out_rise_second", "release")
    if not need(record, found, name, keys):
        return
    first_peak = SETTLE + 1 / (4 * SINE_FREQUENCY)
    if found["out_rise"] > first_peak:
        record.fail(name, "first crossing missed")
        return
    record.put(f"{corner}.sine_delay_us", (found["out_rise"] - found["cross_rise"]) * 1e6)
    record.put(f"{corner}.sine_release_mv", found["release"] * 1e3)


def judge_hold(record, corner, found):
    name = f"{corner}.hold"
    if not need(record, found, name, ("cross_rise", "out_rise")):
        return
    delay = found["out_rise"] - found["cross_rise"]
    if delay > HOLD_TIME + HOLD_RISE * HOLD_OVERDRIVE / (THRESHOLD + HOLD_OVERDRIVE):
        record.fail(name, "asserted only after the overdrive was removed")
        return
    record.put(f"{corner}.hold_delay_us", delay * 1e6)


def judge_offset(record, found_by_seed, seeds):
    offsets = []
    for seed, found in sorted(found_by_seed.items()):
        trips = ramp_trips(record, f"tt.seed{seed}", "tt", found)
        if trips is not None:
            offset = (trips[0] - THRESHOLD) * 1e3
            record.put(f"tt.offset_seed{seed}_mv", offset)
            offsets.append(offset)
    if len(offsets) < max(seeds, MINIMUM_SEEDS):
        record.fail("tt.offset", f"{len(offsets)} of {seeds} seeds measured, "
                                 f"at least {MINIMUM_SEEDS} needed")
        return
    record.put("tt.offset_mean_mv", statistics.mean(offsets))
    record.put("tt.offset_sigma_mv", statistics.stdev(offsets))
    record.put("tt.offset_worst_mv", max(offsets, key=abs))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        choices=list(spice.CORNERS) + list(spice.CROSSINGS))
    parser.add_argument("--seeds", type=int, default=OFFSET_SEEDS,
                        help="mismatch draws at tt for the offset")
    parser.add_argument("--folder", type=Path, help="run folder, a new temporary one if not given")
    arguments = parser.parse_args()
    folder = arguments.folder or Path(tempfile.mkdtemp(prefix="comparator_trip_"))

    jobs = []
    for corner in arguments.corners:
        for suffix, shift in COMMON_MODE_SHIFTS.items():
            jobs.append((f"{corner}.ramp{suffix}", ramp_deck(corner, shift), folder))
        jobs.append((f"{corner}.idle", idle_deck(corner), folder))
        jobs.append((f"{corner}.sine", sine_deck(corner), folder))
        jobs.append((f"{corner}.hold", hold_deck(corner), folder))
    for seed in range(1, arguments.seeds + 1):
        jobs.append((f"tt.seed{seed}", ramp_deck("tt", seed=seed), folder))

    results = spice.run_jobs(jobs, PARALLEL_RUNS)

    record = spice.Record()
    found_by_seed = {}
    for name, found, error in results:
        if error:
            record.fail(name, error)
            continue
        corner, kind = name.split(".")
        if kind.startswith("ramp"):
            judge_ramp(record, corner, kind[len("ramp"):], found)
        elif kind == "idle":
            judge_idle(record, corner, found)
        elif kind == "sine":
            judge_sine(record, corner, found)
        elif kind == "hold":
            judge_hold(record, corner, found)
        else:
            found_by_seed[int(kind[len("seed"):])] = found
    if arguments.seeds:
        judge_offset(record, found_by_seed, arguments.seeds)

    return record.report()


if __name__ == "__main__":
    sys.exit(main())
