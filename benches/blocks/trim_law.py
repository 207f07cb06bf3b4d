#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_law.py : midband gain and peak frequency of the channel against the codes
# ------------------------------------------------------------------------------
#
# The production trim (rathmo/trim.py) scales a measured gain and f0 from the
# start code to every other code by the DAC laws. This bench runs the whole
# channel, with the drawn section extracted, at 27 C and 1.8 V on each corner's process, at a sweep
# of F with G held and of G with F held, and fits the power of the DAC law
# that the channel's gain and peak frequency follow.

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rathmo import measure, spice, trim  # noqa: E402
import channel  # noqa: E402
from crossings import configuration, extracted_text, netlist_text  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES   = (0, 8, 16, 24, 31)
HELD    = trim.START_CODE


def sweep(job):
    """Peak gain and frequency of the channel at one pair of codes."""
    corner, f_code, g_code, netlist, folder = job
    folder = Path(folder) / corner / f"f{f_code}_g{g_code}"
    folder.mkdir(parents=True, exist_ok=True)
    settings = spice.corner_settings(corner)
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    header.write_text(spice.corner_header(corner))
    cells.write_text(netlist)
    env = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=str(settings["vdd"]), SIGNOFF_TEMP=str(settings["temp"]))
    control = f"op\nac dec 50 1 10k\nlet gain = mag({channel.OUTPUT})\nwrdata ac.txt gain\n"
    text = channel.deck(env, channel.TRIM_TEMP, channel.TRIM_VDD, f_code, g_code,
                        "Vsig sig 0 dc 0 ac 1", control)
    try:
        channel.simulate(env, "ac", text)
        data = np.loadtxt(folder / "ac.txt")
        return job, measure.band(data[:, 0], data[:, 1]), None
    except (spice.SimulationError, measure.MeasureError, OSError, SystemExit) as error:
        return job, {}, str(error)


def power(codes, values, scale):
    """Exponent p of values = c * scale(codes) ** p, by least squares on logs."""
    x = np.log(scale(np.asarray(codes)))
    y = np.log(np.asarray(values))
    return float(np.polyfit(x, y, 1)[0])


def main():
    parser = argparse.ArgumentParser(description="Channel gain and f0 against the codes.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "trim_law"))
    parser.add_argument("--schematic", action="store_true",
                        help="the section as drawn in its schematic, not extracted")
    arguments = parser.parse_args()

    files = configuration()[0]
    netlist = netlist_text(files) if arguments.schematic else extracted_text(files)
    jobs = []
    for corner in arguments.corners:
        jobs += [(corner, code, HELD, netlist, arguments.folder) for code in CODES]
        jobs += [(corner, HELD, code, netlist, arguments.folder) for code in CODES if code != HELD]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(sweep, jobs))

    failed = 0
    for corner in arguments.corners:
        found = {(job[1], job[2]): band for job, band, error in results if job[0] == corner and band}
        for job, band, error in results:
            if job[0] == corner and error:
                print(f"FAILED {corner} F={job[1]} G={job[2]}: {error}", file=sys.stderr)
                failed += 1
        for f_code, g_code in sorted(found):
            band = found[(f_code, g_code)]
            print(f"{corner} F={f_code:2d} G={g_code:2d} gain_mid = {band['gain_mid']:.5g} "
                  f"f_peak_hz = {band['f_peak_hz']:.5g}")
        f_sweep = [(f, found[(f, HELD)]["f_peak_hz"]) for f in CODES if (f, HELD) in found]
        g_sweep = [(g, found[(HELD, g)]["gain_mid"]) for g in CODES if (HELD, g) in found]
        if len(f_sweep) < 2 or len(g_sweep) < 2:
            print(f"FAILED {corner}: too few points for a fit", file=sys.stderr)
            failed += 1
            continue
        f_power = power(*zip(*f_sweep), trim.f0_current)
        g_power = power(*zip(*g_sweep), trim.gain_current)
        print(f"{corner} f_peak power of If/Iref = {f_power:.4f}")
        print(f"{corner} gain_mid power of Ig/If = {g_power:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
