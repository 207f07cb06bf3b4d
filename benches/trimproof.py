# ------------------------------------------------------------------------------
# trimproof.py : production trim on fixed-seed mismatch samples
# ------------------------------------------------------------------------------

import argparse
import math
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rathmo import spice  # noqa: E402
from crossings import configuration, extracted_text  # noqa: E402

FOLDER  = ROOT / "build" / "trimproof"
RECORD  = ROOT / "doc" / "trimproof.rst"
PLOT    = ROOT / "doc" / "trimproof.png"
CORNERS = ("tt", "slow_cold", "fast_hot")

# Rows that each sample must hold, by the figure that the proof bench prints
SAMPLE_ROWS = ("f_low", "f_high", "gain_mid", "threshold", "trim_codes_mismatch", "int_dc")
FIGURES = {"f_low": "f_low_hz", "f_high": "f_high_hz", "gain_mid": "gain_mid",
           "threshold": "err_pct", "trim_codes_mismatch": "code_margin", "int_dc": "int_dc_mv"}


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def limits():
    config = tomllib.loads((ROOT / "signoff" / "rathmo.toml").read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text())
    rows = {row["name"]: row for row in locked.get("spec", []) + config.get("spec", [])}
    return {name: (rows[name].get("min", -math.inf), rows[name].get("max", math.inf))
            for name in SAMPLE_ROWS}


def misses(found, bounds):
    """Rows that one sample misses, or every row where the run gave nothing."""
    missed = []
    for row, (low, high) in bounds.items():
        value = found.get(FIGURES[row])
        if value is None or not math.isfinite(value) or not low <= value <= high:
            missed.append(row)
    return missed


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(job):
    corner, seed, netlist = job
    settings = spice.corner_settings(corner)
    folder = FOLDER / corner / f"seed{seed}"
    try:
        found = spice.run_command(["benches/channel.py", "proof"], folder,
                                  spice.corner_header(corner, mismatch=True, seed=seed),
                                  netlist, settings["temp"], settings["vdd"], corner)
        return corner, seed, found, None
    except (spice.SimulationError, subprocess.TimeoutExpired) as error:
        return corner, seed, {}, str(error)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def table(results, bounds):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Seed",
             "     - F, G", "     - f_low (Hz)", "     - f_high (Hz)", "     - Midband gain",
             "     - Threshold error (%)", "     - Rows missed"]
    for corner, seed, found, error in results:
        if error:
            cells = ["", "", "", "", "", "did not run"]
        else:
            cells = [f"{found.get('f_code', math.nan):.0f}, {found.get('g_code', math.nan):.0f}",
                     f"{found.get('f_low_hz', math.nan):.2f}",
                     f"{found.get('f_high_hz', math.nan):.1f}",
                     f"{found.get('gain_mid', math.nan):.1f}",
                     f"{found.get('err_pct', math.nan):+.2f}",
                     ", ".join(misses(found, bounds)) or "none"]
        lines += [f"   * - {corner}", f"     - {seed}"] + [f"     - {cell}" for cell in cells]
    return lines


def summary(results, bounds, corners):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Samples"]
    lines += [f"     - {row}" for row in SAMPLE_ROWS] + ["     - Threshold 3 sigma (%)"]
    for corner in corners:
        runs = [(found, error) for c, _, found, error in results if c == corner]
        cells = [str(len(runs))]
        for row in SAMPLE_ROWS:
            held = sum(1 for found, error in runs if not error and row not in misses(found, bounds))
            cells.append(f"{held} of {len(runs)}")
        errors = [found["err_pct"] for found, error in runs if not error and "err_pct" in found]
        if len(errors) > 1:
            mean, sigma = statistics.fmean(errors), statistics.stdev(errors)
            cells.append(f"{mean - 3 * sigma:+.1f} to {mean + 3 * sigma:+.1f}")
        else:
            cells.append("not enough samples")
        lines += [f"   * - {corner}"] + [f"     - {cell}" for cell in cells]
    return lines


def record(results, bounds, corners, command, revision):
    lines = ["..",
             "   Generated by benches/trimproof.py (make trimproof). Do not edit.",
             "",
             f"Run: ``{command}`` on commit {revision}, with S1 to S3 as the drawn section",
             "extracted (``signoff extract``) and the other blocks schematic. Each sample is",
             "trimmed at 27 C and 1.8 V on its corner's process and measured at the",
             "corner. A sample holds a row when its own figure lies within the row's",
             "limits, and the threshold's 3 sigma is taken over the samples of a corner.",
             "",
             "The yield of each row over the samples of each corner is:",
             ""]
    lines += summary(results, bounds, corners)
    lines += ["", "Every sample, with the rows that it misses, is listed below.", ""]
    lines += table(results, bounds)
    return "\n".join(lines) + "\n"


def plot(results, corners):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in corners:
        errors = [found["err_pct"] for c, _, found, error in results
                  if c == corner and not error and "err_pct" in found]
        axis.hist(errors, bins=12, range=(-15, 15), histtype="step", label=corner)
    axis.axvline(-15, color="grey", linestyle="--")
    axis.axvline(15, color="grey", linestyle="--")
    axis.set_xlabel("threshold error (%)")
    axis.set_ylabel("samples")
    axis.set_title("Trim proof, section extracted")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT)


def main():
    parser = argparse.ArgumentParser(description="Production trim on fixed-seed samples.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    files = configuration()[0]
    netlist = extracted_text(files)
    seeds = range(arguments.first_seed, arguments.first_seed + arguments.samples)
    jobs = [(corner, seed, netlist) for corner in arguments.corners for seed in seeds]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run, jobs))

    bounds = limits()
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip() or "unknown"
    command = "python3 benches/trimproof.py " + " ".join(sys.argv[1:])
    RECORD.write_text(record(results, bounds, arguments.corners, command.strip(), revision))
    plot(results, arguments.corners)
    missed = sum(1 for _, _, found, error in results if error or misses(found, bounds))
    print(RECORD.read_text())
    print(f"{missed} of {len(results)} samples miss a row or did not run; record in "
          f"{RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
