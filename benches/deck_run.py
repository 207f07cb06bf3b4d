#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# deck_run.py : a channel deck run from a first-pass operating point
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rathmo import spice  # noqa: E402
from channel import header  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.MULTILINE)


def assemble(path, env):
    """The deck with the kit header, sign-off's cells and its own includes in place."""
    title, body = Path(path).read_text().split("\n", 1)
    body = INCLUDE.sub(lambda match: (ROOT / match.group(1)).read_text(), body)
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    return (f"{title}\n{header(env, temp, vdd)}{Path(env['SIGNOFF_NETLIST']).read_text()}\n"
            f"{spice.standard_cell('sky130_fd_sc_hd__inv_1')}\n{body}")


def main():
    deck = Path(sys.argv[1])
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    text = assemble(deck, env)

    # The deck's own op at 1e-15 S starts from the nodes of a first pass at a
    # larger gmin, as the channel benches do. From the kit's start values
    # Newton and both steppings fail on some mismatch draws, and on the same
    # circuit with its devices listed in another order. The deck tests each of
    # its operating points and prints the figures that need a DC solution only
    # from one, so a transient fallback is left to it.
    try:
        text = spice.with_nodesets(text, folder, deck.stem)
        log = spice.run(text, folder, deck.stem, timeout=int(env.get("DECK_TIMEOUT", "2700")),
                        own_dc_check=True)
    except spice.SimulationError as error:
        raise SystemExit(f"{deck.stem}: {error}")
    for line in log.splitlines():
        if spice.FIGURE.match(line):
            print(line.strip())


if __name__ == "__main__":
    main()
