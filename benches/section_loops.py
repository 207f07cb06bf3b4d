# ------------------------------------------------------------------------------
# section_loops.py : common-mode loop margins and f0 of the drawn section
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rathmo import spice, trim  # noqa: E402

SECTION = "bpf_section"
F_CODES = (0, 31)
F0_CODE = 16
G_CODE  = 16
IW_IF   = 0.073

# loop name: cmfb instance and the node pair its detector reads
LOOPS = {
    "output":   ("xcmo", ("outp", "outn")),
    "internal": ("xcmi", ("intp", "intn")),
}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"section bench needs {', '.join(missing)}: run it from signoff")
    return {name: os.environ[name] for name in names}


def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise SystemExit(f"no subcircuit {name} in the netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:end + 1]


def opened(lines, loop):
    """A copy of the section whose loop is cut at the gates of its detector.

    The detector devices are found by their connections, because the extracted
    netlist numbers devices anew: the gate on the node pair, one channel end on
    the cmfb's own tail node.
    """
    instance, (node_p, node_n) = LOOPS[loop]
    tails = {f"{instance}_ta", f"{instance}_tb"}
    sense = {node_p: "sense_p", node_n: "sense_n"}
    body = []
    moved = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and "nfet" in words[5] \
                and words[2] in sense and (words[1] in tails or words[3] in tails):
            moved.append(words[2])
            words[2] = sense[words[2]]
            line = " ".join(words)
        elif words and words[0].lower() == instance and words[-1] == "cmfb":
            # schematic netlist, for comparison runs with --schematic
            moved += words[1:3]
            words[1:3] = [sense[words[1]], sense[words[2]]]
            line = " ".join(words)
        body.append(line)
    if sorted(moved) != sorted([node_p, node_n]):
        raise SystemExit(f"{loop} loop: expected one detector gate on each of {node_p} and {node_n}, "
                         f"found {moved}")
    header = lines[0].split()
    header[1] = f"{SECTION}_open_{loop}"
    return "\n".join([" ".join(header + ["inj"])] + body + [
        f"Lopen_p {node_p} sense_p 1e18",
        f"Lopen_n {node_n} sense_n 1e18",
        "Cinj_p sense_p inj 1",
        "Cinj_n sense_n inj 1",
        ".ends"]) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bias(tag):
    """ibf, ibg and ibw of one section from the bench reference.

    ibf is If/8 and ibg is Ig/4, as the bias block delivers them. The core
    copies ibw twice into the pb master, and Iw = 0.073 If is the ratio that
    the gm servo delivers at tt.
    """
    i_f = f"iref*({trim.F_BASE}+{trim.F_STEP}*fcode)"
    return (f"Ibf{tag} vdd ibf{tag} {{{i_f}/8}}\n"
            f"Ibg{tag} vdd ibg{tag} {{{i_f}*{float(trim.gain_current(G_CODE)):.6g}/4}}\n"
            f"Ibw{tag} vdd ibw{tag} {{{IW_IF}*{i_f}}}\n")


def deck(env, netlist, ports):
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    rows = []
    measures = []
    probes = []
    for loop, (instance, (node_p, node_n)) in LOOPS.items():
        tag = loop[0]
        connections = ["vcm", "vcm", f"out{tag}p", f"out{tag}n", "vcm", f"ibf{tag}", f"ibg{tag}",
                       f"ibw{tag}", "vdd", "0"]
        outside = dict(zip(ports, connections))

        def node(name):
            return f"v({outside[name]})" if name in outside else f"v(xdut{tag}.{name})"

        rows.append(f"""* {loop} loop open, loaded by the next section
{bias(tag)}{bias(tag + 'n')}Xdut{tag} {' '.join(connections)} inj {SECTION}_open_{loop}
Xnext{tag} out{tag}p out{tag}n next{tag}p next{tag}n vcm ibf{tag}n ibg{tag}n ibw{tag}n vdd 0 {SECTION}
""")
        measures.append(f"let gain_{loop} = -({node(node_p)}+{node(node_n)})"
                        f"/(v(xdut{tag}.sense_p)+v(xdut{tag}.sense_n))")
        probes.append(f"let cm_{loop} = ({node(node_p)}+{node(node_n)})/2-v(vcm)")
    # The closed section has a vcm of its own, so that neither its drive nor
    # the loop injection reaches the other through the high-impedance vcm.
    rows.append(f"""* closed section for f0, loaded by the next section
{bias('f')}{bias('fn')}Ivcmf vdd vcmf {{0.02*iref}}
XMVCMF 0 0 vcmf vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vfp srcfp vcmf dc 0 ac 0.5
Vfn srcfn vcmf dc 0 ac 0.5 180
Rfp srcfp infp 10k
Rfn srcfn infn 10k
Xf0 infp infn outfp outfn vcmf ibff ibgf ibwf vdd 0 {SECTION}
Xnextf outfp outfn nextfp nextfn vcmf ibffn ibgfn ibwfn vdd 0 {SECTION}
""")
    runs = []
    for code in F_CODES:
        runs.append(f"""alterparam fcode={code}
reset
op
{chr(10).join(probes)}
{chr(10).join(f'echo "cm_{loop}_f{code}_v = $&cm_{loop}"' for loop in LOOPS)}
ac dec 40 1 10meg
{chr(10).join(measures)}
wrdata loops_f{code}.txt {' '.join(f'gain_{loop}' for loop in LOOPS)}
""")
    runs.append(f"""alterparam fcode={F0_CODE}
reset
ac dec 1000 20 1k
let response = mag(v(outfp)-v(outfn))
wrdata section_f{F0_CODE}.txt response
""")
    return f"""section common-mode loops
{header}
{netlist}
.param fcode=0
.param iref={10e-9 * (float(env['SIGNOFF_TEMP']) + 273.15) / 300.15:.6e}
Vdd vdd 0 {{vdd}}
Vinj inj 0 dc 0 ac 1

* vcm from a PMOS diode at 0.02 Iref, as the bias block makes it. Holding
* vcm at AC ground instead moves every margin by under 1 degree.
Ivcm vdd vcm {{0.02*iref}}
XMVCM 0 0 vcm vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

{chr(10).join(rows)}
.option gmin=1e-15

.control
set num_threads=1
set wr_singlescale
{chr(10).join(runs)}
.endc
.end
"""


def margin(freq, gain):
    """Unity-gain frequency and phase margin of one complex loop gain."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or len(below) == 0 or abs(phase[0]) > 90:
        return None, None
    i = below[0]
    t = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
    ugf = math.exp(math.log(freq[i]) + t * (math.log(freq[i + 1]) - math.log(freq[i])))
    return ugf, 180 + phase[i] + t * (phase[i + 1] - phase[i])


def peak(freq, magnitude):
    """Frequency of the response peak, from a parabola in log frequency."""
    i = int(np.argmax(magnitude))
    if i == 0 or i == len(freq) - 1:
        return None
    x = np.log(freq[i - 1:i + 2])
    y = np.log(magnitude[i - 1:i + 2])
    a, b, _ = np.polyfit(x, y, 2)
    return math.exp(-b / (2 * a))


def main():
    env = environment()
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    lines = subcircuit(text, SECTION)
    netlist = text + "\n" + "".join(opened(lines, loop) for loop in LOOPS)
    folder = Path(env["SIGNOFF_DIR"])
    try:
        log = spice.run(deck(env, netlist, lines[0].split()[2:]), folder, "loops")
    except spice.SimulationError as error:
        raise SystemExit(str(error))
    found = spice.figures(log)

    worst = None
    for code in F_CODES:
        data = np.loadtxt(folder / f"loops_f{code}.txt")
        for index, loop in enumerate(LOOPS):
            offset = found.get(f"cm_{loop}_f{code}_v")
            if offset is None or not math.isfinite(offset):
                raise SystemExit(f"code {code}, {loop} loop: no operating point")
            gain = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
            ugf, pm = margin(data[:, 0], gain)
            if ugf is None:
                raise SystemExit(f"code {code}, {loop} loop: no negative-feedback unity-gain "
                                 f"crossing (gain {gain[0]:.3g} at {data[0, 0]:g} Hz)")
            print(f"code {code}, {loop} loop: common mode {1000 * offset:+.1f} mV from vcm, "
                  f"dc gain {abs(gain[0]):.3g}, unity gain at {ugf:.4g} Hz, "
                  f"phase margin {pm:.2f} deg")
            print(f"pm_{loop}_f{code}_deg = {pm:.4g}")
            worst = pm if worst is None else min(worst, pm)
    print(f"pm_min_deg = {worst:.4g}")

    data = np.loadtxt(folder / f"section_f{F0_CODE}.txt")
    f0 = peak(data[:, 0], data[:, 1])
    if f0 is None:
        raise SystemExit(f"code {F0_CODE}: no response peak between 20 Hz and 1 kHz")
    print(f"code {F0_CODE}: peak gain {data[:, 1].max():.3f} at {f0:.2f} Hz")
    print(f"f0_hz = {f0:.5g}")


if __name__ == "__main__":
    main()
