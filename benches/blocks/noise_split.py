#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_split.py : input noise of the channel split by transconductor
# ------------------------------------------------------------------------------
#
# The channel's .noise from 1 Hz to 1 kHz at the output of S3 is run with
# ngspice's per-device totals, each device is charged to its group as in
# branches.py, and every group is referred to the input by the midband gain.
# Groups add as powers.

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from rathmo import measure, spice  # noqa: E402
import channel  # noqa: E402
from branches import group  # noqa: E402
from crossings import configuration, extracted_text, netlist_text  # noqa: E402


# Device roles by the letter after XM in the transconductor cells
ROLES = {"i": "pair", "d": "degeneration", "n": "mirrors", "l": "loads", "t": "tails"}


def main():
    parser = argparse.ArgumentParser(description="Channel input noise by transconductor.")
    parser.add_argument("--corner", default="tt", choices=list(spice.CORNERS))
    parser.add_argument("--f-code", type=int, default=16)
    parser.add_argument("--g-code", type=int, default=16)
    parser.add_argument("--extracted", action="store_true",
                        help="the drawn section as extracted; its devices then group as one")
    parser.add_argument("--roles", action="store_true",
                        help="split each transconductor of S1 by device role as well")
    parser.add_argument("--folder", default=str(ROOT / "build" / "noise_split"))
    arguments = parser.parse_args()

    folder = Path(arguments.folder) / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    settings = spice.corner_settings(arguments.corner)
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    files = configuration()[0]
    header.write_text(spice.corner_header(arguments.corner))
    cells.write_text(extracted_text(files) if arguments.extracted else netlist_text(files))
    env = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=str(settings["vdd"]), SIGNOFF_TEMP=str(settings["temp"]))
    control = f"""op
ac dec 50 1 10k
let gain = mag({channel.OUTPUT})
wrdata noise_ac.txt gain
noise {channel.OUTPUT.replace('v(', 'v(', 1)} vsig dec 20 1 1k 1
setplot noise2
set filetype=ascii
write noise_split.raw
"""
    text = channel.deck(env, settings["temp"], settings["vdd"], arguments.f_code,
                        arguments.g_code, "Vsig sig 0 dc 0 ac 1", control)
    text = text.replace(".option gmin=1e-15", ".option gmin=1e-15 noiseshow")
    channel.simulate(env, "noise_split", text)
    data = np.loadtxt(folder / "noise_ac.txt")
    gain = measure.band(data[:, 0], data[:, 1])["gain_mid"]
    totals = spice.read_raw(folder / "noise_split.raw")

    groups = {}
    for vector, value in totals.items():
        name = vector.removeprefix("v(").removesuffix(")")
        if not name.startswith("onoise_total.m.") or not name.split(".")[-1].startswith("m"):
            continue
        path = name.removeprefix("onoise_total.m.")
        key = group(path)
        role = re.match(r"xdut\.xs1\.xcore\.x(\w+)\.xm([a-z])", path)
        if arguments.roles and role:
            key = f"S1 X{role.group(1)} {ROLES.get(role.group(2), role.group(2))}"
        groups[key] = groups.get(key, 0.0) + value ** 2
    total = totals["v(onoise_total)"]
    print(f"{arguments.corner} F = {arguments.f_code} G = {arguments.g_code} gain_mid = {gain:.5g}")
    for key in sorted(groups, key=groups.get, reverse=True):
        print(f"{key:32s} {math.sqrt(groups[key]) / gain * 1e6:8.2f} uV "
              f"{groups[key] / total ** 2 * 100:6.1f} %")
    print(f"{'input noise':32s} {total / gain * 1e6:8.2f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
