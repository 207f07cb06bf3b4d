# ------------------------------------------------------------------------------
# gmid.py : gm/ID tables of the core devices
# ------------------------------------------------------------------------------

import argparse
import re
import textwrap
from pathlib import Path

import numpy as np

from rathmo import spice

DEVICES     = {"nfet_01v8": +1, "pfet_01v8": -1}
WIDTH_UM    = 4.0
LENGTHS_UM  = (1, 2, 4, 8, 16)
VDS_V       = 0.5
VGS_MAX_V   = 1.8
VGS_STEP_V  = 0.002
GM_ID_ROWS  = (25.0, 20.0, 15.0, 10.0)
ID_UNIT_A   = 10e-9
FLOOR_A     = 50e-12
PHI_T_V     = 1.380649e-23 * 300.15 / 1.602176634e-19

OUTPUT = spice.ROOT / "build" / "gmid"
TABLE  = spice.ROOT / "doc" / "gmid.rst"


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def instance(device, length, sign):
    w, l = WIDTH_UM, length
    area, perimeter = 0.29 * w, 2 * (w + 0.29)
    return (f"XM{l} d{l} g 0 0 sky130_fd_pr__{device} W={w:g} L={l:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}\n"
            f"Vd{l} d{l} 0 {sign * VDS_V:g}\n")


def deck(device, sign):
    """One DC sweep of VGS over every length, source and bulk at ground.

    The PMOS is swept with negative gate and drain voltages, so the same deck
    serves both devices and every vector comes out as a magnitude.
    """
    body = "".join(instance(device, l, sign) for l in LENGTHS_UM)
    vectors = []
    for l in LENGTHS_UM:
        vectors.append(f"let id{l} = {-sign} * i(vd{l})\n"
                       f"let gm{l} = {sign} * deriv(id{l})\n")
    names = " ".join(f"id{l} gm{l}" for l in LENGTHS_UM)
    return (f"gm/ID sweep of {device}\n"
            + spice.corner_header("tt")
            + body
            + "Vg g 0 0\n"
            + ".control\n"
            + "set num_threads=1\n"
            + "set wr_singlescale\n"
            + f"dc Vg 0 {sign * VGS_MAX_V:g} {sign * VGS_STEP_V:g}\n"
            + "".join(vectors)
            + f"wrdata {device}.dat {names}\n"
            + ".endc\n.end\n")


def sweep(device, sign, folder):
    """{L: (VGS, ID, gm)} in magnitudes, from one ngspice run."""
    spice.run(deck(device, sign), folder, name=device)
    data = np.loadtxt(Path(folder) / f"{device}.dat")
    points = int(round(VGS_MAX_V / VGS_STEP_V)) + 1
    if data.shape != (points, 1 + 2 * len(LENGTHS_UM)):
        raise spice.SimulationError(f"{device} sweep returned {data.shape} values")
    vgs = abs(data[:, 0])
    return {l: (vgs, data[:, 1 + 2 * i], data[:, 2 + 2 * i])
            for i, l in enumerate(LENGTHS_UM)}


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def falling_through(x, y, level, start):
    """x where y first drops below level after index start."""
    below = np.flatnonzero(y[start:] < level)
    if y[start] < level or not len(below):
        return None
    i = start + below[0]
    return float(np.interp(level, [y[i], y[i - 1]], [x[i], x[i - 1]]))


def rising_through(x, y, level):
    """x where y first reaches level."""
    above = np.flatnonzero(y >= level)
    if not len(above) or above[0] == 0:
        return None
    i = above[0]
    return float(np.interp(level, [y[i - 1], y[i]], [x[i - 1], x[i]]))


def reduce(vgs, current, gm, length):
    """Row of the condensed table for one device length."""
    squares = WIDTH_UM / length
    per_square = current / squares
    gm_id = np.where(current > FLOOR_A * squares, gm / np.maximum(current, 1e-30), 0.0)
    top = int(np.argmax(gm_id))
    if gm_id[top] <= 0:
        raise spice.SimulationError(f"L = {length} um stays below the leakage floor")
    log_current = np.log(np.maximum(per_square, 1e-30))
    at = [falling_through(log_current, gm_id, g, top) for g in GM_ID_ROWS]
    unit = rising_through(vgs, log_current, np.log(ID_UNIT_A))
    if unit is None:
        raise spice.SimulationError(f"L = {length} um never carries {ID_UNIT_A:g} A per square")
    return dict(length=length,
                per_square=[None if x is None else float(np.exp(x)) for x in at],
                peak=float(gm_id[top]),
                slope=1 / (PHI_T_V * gm_id[top]),
                vgs_unit=unit)


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def write_csv(path, vgs, current, gm, length):
    squares = WIDTH_UM / length
    gm_id = gm / np.maximum(current, 1e-30)
    np.savetxt(path, np.column_stack([vgs, current, gm_id, current / squares]),
               delimiter=",", fmt="%.6e", comments="",
               header="vgs_v,id_a,gm_id_per_v,id_per_square_a")


def cell(value, scale):
    if value is None:
        return "--"
    value *= scale
    return f"{value:.0f}" if value >= 100 else f"{value:.3g}"


def rst_table(rows):
    header = ["L (um)", "gm/ID 25", "gm/ID 20", "gm/ID 15", "gm/ID 10",
              "Peak gm/ID", "n", "VGS at 10 nA (V)"]
    lines = [[f"{r['length']:g}"]
             + [cell(x, 1e9) for x in r["per_square"]]
             + [f"{r['peak']:.1f}", f"{r['slope']:.2f}", f"{r['vgs_unit']:.3f}"]
             for r in rows]
    widths = [max(len(h), *(len(line[i]) for line in lines)) for i, h in enumerate(header)]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(x.ljust(w) for x, w in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(out + [rule])


def paragraph(*sentences):
    """Wrapped text that keeps each number on the line of its unit."""
    text = re.sub(r"(\d) (nA|pA|mV|um|V|C)\b", "\\1\0\\2", " ".join(sentences))
    return textwrap.fill(text, width=88).replace("\0", " ") + "\n"


def write_rst(path, tables):
    text = [".. This file is generated by rathmo/gmid.py and must not be edited by hand.\n",
            "gm/ID tables\n============\n",
            paragraph(
                f"The core devices are swept at the tt corner and 27 C with W = {WIDTH_UM:g} um,",
                f"a drain-source voltage of {VDS_V:g} V in magnitude, and source and bulk tied.",
                "Each table gives, for every length, the current per square ID/(W/L) in nA",
                "at which gm/ID falls to 25, 20, 15 and 10 per volt, the peak gm/ID in 1/V,",
                "the slope factor n = 1/(phi_t gm/ID) at that peak with",
                f"phi_t = {PHI_T_V * 1e3:.2f} mV, and the VGS magnitude at which a square",
                f"device (W/L = 1) carries {ID_UNIT_A * 1e9:g} nA.",
                "A device of any width is read from the row of its length."),
            paragraph(
                f"The peak is taken only where ID exceeds {FLOOR_A * 1e12:g} pA per square,",
                "because the PMOS drain current flattens on a leakage floor near 1 pA at low",
                "VGS. Note that in moderate inversion the kit's models flatten gm/ID into a",
                "shoulder (near 22 to 24 per volt for the NMOS and near 17 per volt for the",
                "PMOS), so the current per square changes by a large factor between adjacent",
                "columns there. The full sweeps are written to build/gmid as one CSV file",
                "per device and length.")]
    for number, (device, rows) in enumerate(tables.items(), start=1):
        title = f"{number}. {device}"
        missing = any(x is None for r in rows for x in r["per_square"])
        text += [f"{title}\n{'-' * len(title)}\n",
                 paragraph(f"The figures of {device} are listed below.",
                           "A dash marks a gm/ID that the device never reaches." if missing
                           else ""),
                 rst_table(rows) + "\n"]
    path.write_text("\n".join(text))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rathmo.gmid",
                                     description="Sweep the core devices into gm/ID tables.")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="CSV and run folder")
    parser.add_argument("--table", type=Path, default=TABLE, help="condensed table (rst)")
    args = parser.parse_args(argv)
    args.output.mkdir(parents=True, exist_ok=True)

    tables = {}
    for device, sign in DEVICES.items():
        rows = []
        for length, (vgs, current, gm) in sweep(device, sign, args.output).items():
            write_csv(args.output / f"{device}_L{length}.csv", vgs, current, gm, length)
            rows.append(reduce(vgs, current, gm, length))
        tables[device] = rows
    args.table.parent.mkdir(parents=True, exist_ok=True)
    write_rst(args.table, tables)


if __name__ == "__main__":
    main()
