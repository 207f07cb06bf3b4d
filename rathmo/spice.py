# ------------------------------------------------------------------------------
# spice.py : kit headers, ngspice runs and printed figures
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CORNERS = {
    "tt":        dict(process="tt", vdd=1.8, temp=27, rescap="typical"),
    "slow_cold": dict(process="ss", vdd=1.6, temp=0,  rescap="high"),
    "fast_hot":  dict(process="ff", vdd=2.0, temp=70, rescap="low"),
}

# Crossings of the specification's ranges that no sign-off corner holds
CROSSINGS = {
    "ss_cold_1v6": dict(process="ss", vdd=1.6, temp=0,  rescap="typical"),
    "ff_hot_1v6":  dict(process="ff", vdd=1.6, temp=70, rescap="typical"),
    "ss_low_rc":   dict(process="ss", vdd=1.6, temp=0,  rescap="low"),
    "ff_high_rc":  dict(process="ff", vdd=2.0, temp=70, rescap="high"),
}

# Own runs take the solver options that sign-off gives every simulation
SOLVER_OPTIONS = tomllib.loads((ROOT / "signoff" / "rathmo.toml").read_text())["spice"]["options"]

# The start-up file that sign-off gives ngspice for this kit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

def header(process="tt", temp=27, vdd=1.8, rescap="typical", mismatch=False, seed=1):
    """Model includes for own design runs, the same kit files that sign-off loads."""
    rc = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high",
          "low": "res_low__cap_low"}[rescap]
    level = {"typical": "nom", "high": "high", "low": "low"}[rescap]
    lines = [f"* {process} {temp} C {vdd} V",
             f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    continuous = COMBINED / "continuous"
    for name in (f"parameters_fet_{process}", f"parameters_res_{level}",
                 f"parameters_cap_{level}", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rc}.spice",
              f".include {COMBINED}/rescap/{rc}__lin.spice",
              f".option seed={seed}",
              f".option {SOLVER_OPTIONS}",
              f".temp {temp}",
              f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def application_network(vdiff):
    """Floating source at sig, returned to the vcm pin, leads, pads and threshold."""
    return f"""* floating signal source, returned to the vcm pin
Esig sq  sn sig 0 1
Vdif sp  sq {vdiff}
Rbp  sp  vcm 10meg
Rbn  sn  vcm 10meg

* leads and pads
Rlp  sp  inp 1k
Rln  sn  inn 1k
Cpp  inp 0 2p
Cpn  inn 0 2p
Cpv  vcm 0 2p

* threshold, floating on the vcm pin
Vthp thp vcm 0.1
Vthn vcm thn 0.1
"""


def corner_settings(name):
    if name in CORNERS:
        return CORNERS[name]
    if name in CROSSINGS:
        return CROSSINGS[name]
    raise KeyError(f"no corner or crossing named {name}")


def corner_header(name, **overrides):
    settings = dict(corner_settings(name))
    settings.update(overrides)
    return header(**settings)


def standard_cell(name):
    """One subcircuit of the kit's sky130_fd_sc_hd library."""
    library = COMBINED.parents[1] / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start) + len(".ends")] + "\n"


def trim_pins(code, prefix, vdd):
    """Trim pin sources, LSB first, levels from the supply."""
    return "".join(f"V{prefix}{i} {prefix}{i} 0 {vdd if code >> i & 1 else 0}\n" for i in range(5))


def cell_includes(names):
    return "".join(f".include {ROOT / 'cells' / name}.spice\n" for name in names)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck_text, folder, name="run", timeout=1800, own_dc_check=False):
    """Run one ngspice deck in batch mode; returns the log text.

    Outside sign-off the run gets the same start-up file as sign-off's runs,
    because ngbehavior changes the mismatch draw of a seed. A deck that tests
    each of its operating points itself and prints only what stands on them
    passes own_dc_check, and its transient fallbacks are left to it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    # ngspice's notes go to stderr while an echo is being written to stdout, so
    # one shared file can split a figure's line; stderr is kept apart and
    # appended once the run has ended.
    errors = folder / f"{name}.err"
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=err, timeout=timeout, env=environment)
    with open(log, "a") as out:
        out.write(errors.read_text(errors="replace"))
    errors.unlink()
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck}: see {log}")
    for bad in ("Simulation interrupted", "doAnalyses:", "Timestep too small",
                "no such vector", "could not find a valid modelname", "fatal",
                "Error:", "Error on line", "is not available"):
        if bad in text:
            raise SimulationError(f"ngspice reported '{bad}' in {log}")

    # Where Newton, gmin and source stepping all fail, ngspice takes the end of
    # a 10 us transient as the operating point. With nanoampere currents and
    # picofarad nodes that state is far from DC, so such a run is refused.
    if "Transient op started" in text and not own_dc_check:
        raise SimulationError(f"no DC operating point, ngspice fell back to a transient: see {log}")
    return text


# ------------------------------------------------------------------------------
# Operating point in two passes
# ------------------------------------------------------------------------------

# At the benches' gmin of 1e-15 S Newton often fails to reach the channel's
# operating point from the kit's junction start values. At a larger gmin it
# converges, and its node voltages as .nodeset lines carry the run at 1e-15 S
# to its own solution. Some ff draws need more than the default gmin.
NODESET_GMINS = ("1e-12", "1e-10", "1e-8")


def operating_nodesets(deck_text, folder, name):
    """Node voltages of the deck's circuit at the first gmin that converges, as .nodeset lines."""
    start = deck_text.index(".control")
    failures = []
    for gmin in NODESET_GMINS:
        probe = (deck_text[:start] + ".control\nset num_threads=1\nset filetype=ascii\n"
                 f"option gmin={gmin}\nop\nwrite {name}.raw\n.endc\n.end\n")
        try:
            run(probe, folder, name)
        except SimulationError as error:
            failures.append(f"gmin {gmin}: {error}")
            continue
        values = read_raw(Path(folder) / f"{name}.raw")
        return "".join(f".nodeset {vector}={value:.9g}\n" for vector, value in values.items()
                       if vector.startswith("v(") and "#" not in vector)
    raise SimulationError("no operating point for the nodesets; " + "; ".join(failures))


def with_nodesets(deck_text, folder, name):
    """The deck with the node voltages of a first pass set before its control block."""
    lines = operating_nodesets(deck_text, folder, f"{name}_nodeset")
    start = deck_text.index(".control")
    return deck_text[:start] + lines + deck_text[start:]


def read_raw(path):
    """Vectors of a one-point ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [lines[first + k].split()[1] for k in range(count)]
    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()[1:]
    if len(tokens) != count:
        raise SimulationError(f"{path}: {len(tokens)} values for {count} vectors")
    return dict(zip(names, map(float, tokens)))


def figures(text):
    """Every 'name = number' line of a log, last value wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def run_command(arguments, folder, header_text, netlist_text, temp, vdd, corner):
    """A command bench in the environment that sign-off gives it; its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                       SIGNOFF_CORNER=corner)
    result = subprocess.run([sys.executable] + list(arguments), cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(arguments)} exited with {result.returncode}: "
                              f"see {folder / 'command.log'}")
    return figures(result.stdout)


# ------------------------------------------------------------------------------
# Block bench jobs
# ------------------------------------------------------------------------------

class Record:
    """Figures and failures gathered over a block bench's runs."""

    def __init__(self):
        self.values = {}
        self.failures = []

    def put(self, name, value):
        self.values[name] = value

    def fail(self, name, reason):
        self.failures.append(f"{name}: {reason}")

    def report(self):
        """Print the figures and failures; the exit status of the bench."""
        for name, value in self.values.items():
            print(f"{name} = {value:.5g}")
        for failure in self.failures:
            print(f"FAILED {failure}", file=sys.stderr)
        return 1 if self.failures else 0


def run_job(job):
    """One (name, deck text, folder) job for a process pool; figures or the error."""
    name, text, folder = job
    try:
        return name, figures(run(text, Path(folder) / name, name="deck")), None
    except (SimulationError, OSError, RuntimeError) as error:
        return name, {}, str(error)


def run_jobs(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_job, jobs))
