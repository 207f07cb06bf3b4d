# ------------------------------------------------------------------------------
# crossings.py : shortest block benches at the range crossings
# ------------------------------------------------------------------------------

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rathmo import spice  # noqa: E402

CONFIG  = ROOT / "signoff" / "rathmo.toml"
OUTPUT  = ROOT / "doc" / "crossings.rst"
FOLDER  = ROOT / "build" / "crossings"
DRAWN   = "bpf_section"

# Command benches run through the same environment as sign-off, and the block
# benches that take a corner of their own
COMMANDS = ("ac", "cmfb", "vcm_buffer", "test_buffer")
BLOCKS   = {"comparator_trip": ["benches/blocks/comparator_trip.py", "--seeds", "0"]}


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def configuration():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    rows = limits.get("spec", []) + config.get("spec", [])
    decks = {bench["name"]: bench["deck"] for bench in config["bench"] if "deck" in bench}
    commands = {bench["name"]: bench["command"].split()[1:] for bench in config["bench"]
                if bench["name"] in COMMANDS}
    pattern = config["library"]["schematic"]
    files = [pattern.format(cell=cell) for cell in config["library"]["cells"]]
    for cell in config.get("cell", []):
        schematic = cell.get("schematic", pattern.format(cell=cell["name"]))
        files += [schematic] if isinstance(schematic, str) else schematic
    return files, decks, commands, rows


def limit_text(rows, bench, name):
    """The binding limits of the rows that read this figure, in words."""
    words = []
    for row in rows:
        if row.get("figure") != f"{bench}.{name}" or row.get("stretch") or row.get("samples"):
            continue
        parts = [f"at least {row['min']}" if "min" in row else "",
                 f"at most {row['max']}" if "max" in row else ""]
        words.append(f"{row['name']}: " + " and ".join(part for part in parts if part))
    return "; ".join(words)


def outside(rows, bench, name, value):
    for row in rows:
        if row.get("figure") != f"{bench}.{name}" or row.get("stretch") or row.get("samples"):
            continue
        if value < row.get("min", -float("inf")) or value > row.get("max", float("inf")):
            return True
    return False


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def netlist_text(files):
    return "".join((ROOT / name).read_text() for name in files)


def extracted_text(files):
    """The netlist with the drawn section as Magic extracts it, as sign-off has it.

    The extraction runs first (``signoff extract``, a few seconds, on the GDS
    that ``make gds`` builds), and a failed extraction stops the run.
    """
    result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), DRAWN],
                            cwd=ROOT, capture_output=True, text=True)
    extracted = ROOT / "build" / "extracted" / f"{DRAWN}.spice"
    if result.returncode != 0 or not extracted.is_file():
        raise SystemExit(f"signoff extract {DRAWN} failed:\n{result.stdout}{result.stderr}")
    schematic = f"cells/{DRAWN}.spice"
    if schematic not in files:
        raise SystemExit(f"{schematic} is not among the netlist's files")
    return "".join((extracted if name == schematic else ROOT / name).read_text()
                   for name in files)


def run_deck(case, bench, deck, files):
    folder = FOLDER / case / bench
    folder.mkdir(parents=True, exist_ok=True)
    title, body = (ROOT / deck).read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    text = (f"{title}\n{spice.corner_header(case)}{netlist_text(files)}"
            f"{spice.standard_cell('sky130_fd_sc_hd__inv_1')}{body}")
    return spice.figures(spice.run(text, folder, bench))


def run_script(case, bench, arguments, files):
    settings = spice.corner_settings(case)
    return spice.run_command(arguments, FOLDER / case / bench, spice.corner_header(case),
                             netlist_text(files), settings["temp"], settings["vdd"], case)


def run(job):
    case, bench, kind, what, files = job
    try:
        if kind == "deck":
            return job, run_deck(case, bench, what, files), None
        if kind == "block":
            what = what + ["--corners", case, "--folder", str(FOLDER / case / bench)]
        return job, run_script(case, bench, what, files), None
    except (spice.SimulationError, subprocess.TimeoutExpired) as error:
        return job, {}, str(error)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record(results, rows):
    lines = ["..",
             "   Generated by benches/crossings.py (make crossings). Do not edit.",
             "",
             "The shortest bench of each block was run once at each crossing, on the",
             "schematic, with the trimmed benches trimming at 27 C and 1.8 V on the",
             "crossing's process. A figure outside a row's limit is marked *outside*.",
             "A bench that no row reads lists all its figures.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 14 10 60 16",
             "",
             "   * - Crossing",
             "     - Bench",
             "     - Figures",
             "     - Result"]
    misses = 0
    for (case, bench, _, _, _), found, error in results:
        if error:
            figures, verdict = error, "did not run"
            misses += 1
        else:
            shown = []
            verdict = "inside"
            judged = any(row.get("figure", "").startswith(f"{bench}.") for row in rows)
            for name, value in found.items():
                limits = limit_text(rows, bench, name)
                if outside(rows, bench, name, value):
                    verdict = "*outside*"
                    misses += 1
                if limits or name in ("f_code", "g_code") or not judged:
                    shown.append(f"{name} = {value:.4g}")
            figures = ", ".join(shown) if shown else "no figure printed"
            if not shown:
                verdict = "did not run"
                misses += 1
        lines += [f"   * - {case}", f"     - {bench}", f"     - {figures}", f"     - {verdict}"]
    return "\n".join(lines) + "\n", misses


def main():
    parser = argparse.ArgumentParser(description="Shortest block benches at the crossings.")
    parser.add_argument("--crossings", nargs="+", default=list(spice.CROSSINGS),
                        choices=list(spice.CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    files, decks, commands, rows = configuration()
    jobs = []
    for case in arguments.crossings:
        jobs += [(case, bench, "command", what, files) for bench, what in commands.items()]
        jobs += [(case, bench, "block", what, files) for bench, what in BLOCKS.items()]
        jobs += [(case, bench, "deck", what, files) for bench, what in decks.items()]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run, jobs))

    text, misses = record(results, rows)
    OUTPUT.write_text(text)
    print(text)
    print(f"{misses} figures outside their rows or runs that failed; record in {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
