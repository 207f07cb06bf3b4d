#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# branches.py : supply current of the channel split by branch
# ------------------------------------------------------------------------------
#
# Every device with one channel end on vdd carries one branch of the supply.
# The channel runs at 27 C and 1.8 V (or a corner) at given codes with
# ngspice's device currents saved, its expanded listing gives each device's
# nodes, and the branches are summed by the block and group that own them.
# The schematic section is used, since the extraction adds only capacitance
# and renames the devices.

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rathmo import spice  # noqa: E402
import channel  # noqa: E402
from crossings import configuration, netlist_text  # noqa: E402

DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.IGNORECASE)

# Group of a device path, first match wins; {n} is the section number
GROUPS = (
    (r"xdut\.xs(\d)\.xcore\.x1\.",              "S{n} OTA1"),
    (r"xdut\.xs(\d)\.xcore\.x2\.",              "S{n} OTA2"),
    (r"xdut\.xs(\d)\.xcore\.x3\w\.xmt",         "S{n} OTA3 tails"),
    (r"xdut\.xs(\d)\.xcore\.x3\w\.",            "S{n} OTA3 copies and loads"),
    (r"xdut\.xs(\d)\.xcore\.x4\.xmt",           "S{n} OTA4 tails"),
    (r"xdut\.xs(\d)\.xcore\.x4\.",              "S{n} OTA4 copies and loads"),
    (r"xdut\.xs(\d)\.xcmo\.",                   "S{n} output cmfb"),
    (r"xdut\.xs(\d)\.xcmi\.",                   "S{n} internal cmfb"),
    (r"xdut\.xs(\d)\.",                         "S{n} local references"),
    (r"xdut\.xbias\.xvcmbuf\.",                 "vcm buffer"),
    (r"xdut\.xbias\.",                          "bias"),
    (r"xdut\.xservo\.",                         "gm servo"),
    (r"xdut\.xcomp\.",                          "comparator"),
    (r"xdut\.xtbuf\.",                          "test buffer"),
)

# Bias outputs that end in another block, by the net they leave the bias on
FEEDS = {
    "xdut.ibf{n}": "S{n} ibf", "xdut.ibg{n}": "S{n} ibg", "xdut.ibw{n}": "S{n} ibw",
    "xdut.ifs": "servo ifs", "xdut.ibwr": "servo ibwr", "xdut.pw": "servo pw",
    "xdut.ibc": "comparator ibc", "xdut.ibt": "test buffer ibt",
}


def group(path):
    for pattern, name in GROUPS:
        match = re.match(pattern, path)
        if match:
            return name.format(n=match.group(1) if match.groups() else "")
    return "other"


def devices(listing):
    """Drain, gate, source and bulk of every MOSFET of an expanded listing."""
    found = {}
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if match:
            path, drain, gate, source, bulk = (word.lower() for word in match.groups())
            found[path] = (drain, gate, source, bulk)
    if not found:
        raise SystemExit("no MOSFET in the expanded listing")
    return found


def feed_of(node):
    for pattern, name in FEEDS.items():
        for n in "123":
            if pattern.format(n=n) == node:
                return name.format(n=n)
    return None


def stack_end(path, found_devices, ends):
    """The node where the series stack that starts at a vdd device leaves it."""
    drain, _, source, _ = found_devices[path]
    node = source if drain == "vdd" else drain
    seen = {path}
    while len(ends.get(node, [])) == 2 and not feed_of(node):
        following = [other for other in ends[node] if other not in seen]
        if not following:
            break
        seen.add(following[0])
        far_drain, _, far_source, _ = found_devices[following[0]]
        node = far_source if far_drain == node else far_drain
    return node


def split(found_devices, currents):
    """Supply current by group, feeds charged to the block that receives them."""
    ends = {}
    for path, (drain, _, source, _) in found_devices.items():
        for node in (drain, source):
            ends.setdefault(node, []).append(path)
    groups = {}
    for path, (drain, _, source, _) in found_devices.items():
        if (drain == "vdd") == (source == "vdd"):
            continue
        key = f"i(@{path}[id])"
        if key not in currents:
            raise SystemExit(f"no current saved for {path}")
        amps = abs(currents[key])
        name = group(path.removeprefix("m."))
        feed = feed_of(stack_end(path, found_devices, ends))
        if name == "bias" and feed:
            name = feed
        groups[name] = groups.get(name, 0.0) + amps
    return groups


def main():
    parser = argparse.ArgumentParser(description="Supply current of the channel by branch.")
    parser.add_argument("--corner", default="tt", choices=list(spice.CORNERS))
    parser.add_argument("--f-code", type=int, default=16)
    parser.add_argument("--g-code", type=int, default=16)
    parser.add_argument("--folder", default=str(ROOT / "build" / "branches"))
    arguments = parser.parse_args()

    folder = Path(arguments.folder) / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    settings = spice.corner_settings(arguments.corner)
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    header.write_text(spice.corner_header(arguments.corner))
    cells.write_text(netlist_text(configuration()[0]))
    env = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=str(settings["vdd"]), SIGNOFF_TEMP=str(settings["temp"]))
    control = ("listing e\nop\nset filetype=ascii\nwrite branches.raw\n"
               "let idd_na = -1e9*i(vdd)\necho \"idd_na = $&idd_na\"\n")
    text = channel.deck(env, settings["temp"], settings["vdd"], arguments.f_code,
                        arguments.g_code, "Vsig sig 0 dc 0", control)
    text = text.replace(".option gmin=1e-15", ".option gmin=1e-15 savecurrents")
    found, _ = channel.simulate(env, "branches", text)
    listing = (folder / "branches.log").read_text(errors="replace")
    groups = split(devices(listing), spice.read_raw(folder / "branches.raw"))

    total = channel.need(found, "idd_na", "branches")
    summed = sum(groups.values()) * 1e9
    print(f"{arguments.corner} F = {arguments.f_code} G = {arguments.g_code}")
    for name in sorted(groups):
        print(f"{name:32s} {groups[name] * 1e9:8.2f} nA")
    print(f"{'sum of branches':32s} {summed:8.2f} nA")
    print(f"{'supply source':32s} {total:8.2f} nA")
    if abs(summed - total) > 0.5:
        print(f"FAILED branches sum to {summed:.2f} nA, the supply source reads {total:.2f} nA",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
