# ------------------------------------------------------------------------------
# model.py : Python model of the channel against its transistors
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from rathmo import measure, model, response, spice, trim  # noqa: E402

PROBE_HZ   = 118.0
NOISE_DEC  = 10
EXCITE     = ("in", "int", "out")
MIM        = "sky130_fd_pr__cap_mim_m3_1"

# Threshold mismatch of the kit's pm3 devices, V m
AVT_N = 3.4e-3 * 1e-6
AVT_P = 5.9e-3 * 1e-6


# ------------------------------------------------------------------------------
# Netlist of the section
# ------------------------------------------------------------------------------

def subcircuit(text, name):
    """Body lines of one subcircuit of a netlist."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise SystemExit(f"model: no subcircuit {name} in the sign-off netlist")
    stop = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start], lines[start + 1:stop]


def opened_section(text):
    """The section with its internal pair brought out as ports."""
    head, body = subcircuit(text, "bpf_section")
    nets = {word for line in body for word in line.split()[1:]}
    if not {"intp", "intn"} <= nets:
        raise SystemExit("model: the section netlist has no intp and intn nets")
    head = head.replace("bpf_section", "bpf_section_open", 1) + " intp intn"
    return "\n".join([head, *body, ".ends bpf_section_open"]) + "\n", body


def parameters(words):
    return {key.lower(): value for key, value in
            (word.split("=", 1) for word in words if "=" in word)}


def devices(body):
    """MOSFETs of the section as dicts of name, nets, type, W and L (um)."""
    found = []
    for line in body:
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        model_name = next((word for word in words[1:] if "fet_01v8" in word), None)
        if model_name is None:
            continue
        drain, gate, source, body_net = words[1:5]
        values = parameters(words)
        found.append(dict(name=words[0].lower(), drain=drain, gate=gate, source=source,
                          body=body_net, type="n" if "nfet" in model_name else "p",
                          model=model_name, w=float(values["w"]), l=float(values["l"])))
    if not found:
        raise SystemExit("model: no transistor in the section netlist")
    return found


def capacitors(body):
    """MIM units by (net, net, W, L) and extracted capacitances by net pair."""
    units, extracted = {}, {}
    for line in body:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and MIM in words:
            values = parameters(words)
            key = (words[1], words[2], float(values["w"]), float(values["l"]))
            units[key] = units.get(key, 0) + 1
        elif words[0][0] in "Cc":
            key = tuple(words[1:3])
            extracted[key] = extracted.get(key, 0.0) + spice_number(words[3])
    return units, extracted


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word.lower())
    if not match:
        raise SystemExit(f"model: capacitance {word} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def pair_capacitance(units, extracted, unit_value, pair):
    """Difference-current capacitance of a node pair, 2 C_across + C_to_ground.

    A capacitor from one node of the pair to any other net counts to ground,
    except one to the other pair, which is returned apart as coupling.
    """
    plus, minus = pair
    others = {"intp", "intn", "outp", "outn"} - set(pair)
    across = ground_plus = ground_minus = coupling = 0.0
    items = [((a, b), count * unit_value[(w, l)]) for (a, b, w, l), count in units.items()]
    items += list(extracted.items())
    for (a, b), value in items:
        ends = {a, b}
        if ends == {plus, minus}:
            across += value
        elif plus in ends or minus in ends:
            other = (ends - {plus, minus}).pop() if len(ends) == 2 else None
            if other is None:
                continue
            if other in others:
                coupling += value
            elif plus in ends:
                ground_plus += value
            else:
                ground_minus += value
    return 2 * across + (ground_plus + ground_minus) / 2, across, coupling


# ------------------------------------------------------------------------------
# Device groups of the section
# ------------------------------------------------------------------------------

def ends(device):
    return {device["drain"], device["source"]}


def pick(items, test, name, least=1):
    chosen = [item for item in items if test(item)]
    if len(chosen) < least:
        raise SystemExit(f"model: found {len(chosen)} devices for {name} in the section")
    return chosen


def groups(items):
    """Input, degeneration, tail, mirror and load devices of OTA1, OTA2 and OTA4."""
    pairs = {"x1": ("xcore_x1_sp", "xcore_x1_sn"), "x2": ("xcore_x2_sp", "xcore_x2_sn"),
             "x4": ("xcore_x4_sp", "xcore_x4_sn")}
    found = {}
    sources = set(pairs["x1"])
    found["ota1_in"] = pick(items, lambda d: d["type"] == "n" and d["gate"] in ("inp", "inn")
                            and len(ends(d) & sources) == 1, "OTA1 inputs", 2)
    found["ota1_deg"] = pick(items, lambda d: d["type"] == "n" and ends(d) == sources,
                             "OTA1 degeneration", 2)
    for key in ("x2", "x4"):
        sources = set(pairs[key])
        found[f"{key}_in"] = pick(items, lambda d: d["type"] == "p"
                                  and d["body"] in ("outp", "outn")
                                  and len(ends(d) & sources) == 1, f"{key} inputs", 2)
        found[f"{key}_deg"] = pick(items, lambda d: d["type"] == "p" and ends(d) == sources,
                                   f"{key} degeneration", 2)
    sources = set(pairs["x2"])
    found["x2_tail"] = pick(items, lambda d: d["gate"] == "xcore_pb" and ends(d) & sources,
                            "OTA2 tails", 2)
    mirror = {"xcore_x2_dp", "xcore_x2_dn", "xcore_x2_mdp", "xcore_x2_mdn"}
    found["x2_diode"] = pick(items, lambda d: d["gate"] in ("xcore_x2_dp", "xcore_x2_dn")
                             and ends(d) & mirror, "OTA2 mirror diodes", 2)
    found["x2_copy"] = pick(items, lambda d: d["gate"] in ("xcore_x2_dp", "xcore_x2_dn")
                            and not ends(d) & mirror, "OTA2 mirror copies", 2)
    found["x2_load"] = pick(items, lambda d: d["gate"] == "vctli" and d["type"] == "p"
                            and ends(d) & {"intp", "intn", "xcore_x2_lp", "xcore_x2_ln"},
                            "OTA2 loads", 2)
    return found


def side(device):
    """p or n, from the nets of the device's side."""
    words = [device["gate"], device["drain"], device["source"], device["body"]]
    for net in words:
        for tag in ("sp", "dp", "mdp", "mop", "lp"):
            if net.endswith(f"_{tag}"):
                return "p"
        for tag in ("sn", "dn", "mdn", "mon", "ln"):
            if net.endswith(f"_{tag}"):
                return "n"
    return {"intp": "p", "intn": "n", "outp": "p", "outn": "n"}.get(device["drain"], "p")


def ratio_k(inputs, degeneration):
    """(W/L) of one input side over (W/L) of one degeneration device (eq. 2.2)."""
    per_side = sum(d["w"] / d["l"] for d in inputs) / 2
    per_device = sum(d["w"] / d["l"] for d in degeneration) / 2
    return per_side / per_device


def area(items, which):
    return sum(d["w"] * d["l"] for d in items if side(d) == which) * 1e-12


# ------------------------------------------------------------------------------
# Block deck
# ------------------------------------------------------------------------------

def node(op, name):
    key = f"v({name})"
    if key not in op or not math.isfinite(op[key]):
        raise SystemExit(f"model: the channel operating point has no {key}")
    return op[key]


def held(tag, net, level, ac=""):
    return f"V{net}_{tag} {net}_{tag} 0 dc {level:.9g} {ac}\n"


def section_block(op, position, excite):
    """One section with every port and its internal pair held at the channel's levels."""
    tag = f"{position}{excite}"
    inputs = ("inp", "inn") if position == 1 else (f"xdut.o{position - 1}p",
                                                   f"xdut.o{position - 1}n")
    levels = {"ip": node(op, inputs[0]), "in": node(op, inputs[1]),
              "op": node(op, f"xdut.o{position}p"), "on": node(op, f"xdut.o{position}n"),
              "tp": node(op, f"xdut.xs{position}.intp"),
              "tn": node(op, f"xdut.xs{position}.intn"),
              "cm": node(op, "vcm"), "bf": node(op, f"xdut.ibf{position}"),
              "bg": node(op, f"xdut.ibg{position}"), "bw": node(op, f"xdut.ibw{position}")}
    drive = {"in": ("ip", "in"), "int": ("tp", "tn"), "out": ("op", "on")}[excite]
    text = f"* S{position}, difference drive on its {excite} pair\n"
    for net, level in levels.items():
        ac = ""
        if net == drive[0]:
            ac = "ac 0.5"
        elif net == drive[1]:
            ac = "ac 0.5 180"
        text += held(tag, net, level, ac)
    ports = " ".join(f"{net}_{tag}" for net in ("ip", "in", "op", "on", "cm", "bf", "bg", "bw"))
    text += f"X{tag} {ports} vdd 0 tp_{tag} tn_{tag} bpf_section_open\n"
    return text


def comparator_block(op):
    """The comparator at its rising trip, inputs balanced against the threshold."""
    common = node(op, "vcm")
    half = response.THRESHOLD_V / 2
    return f"""* comparator at the trip
Vcip cip 0 dc {common + half:.9g}
Vcin cin 0 dc {common - half:.9g}
Vctp ctp 0 dc {common + half:.9g}
Vctn ctn 0 dc {common - half:.9g}
Vcib cib 0 dc {node(op, 'xdut.ibc'):.9g}
Xcmp cip cin ctp ctn cout cib vdd 0 comparator
"""


def mim_block(units):
    """One MIM unit of each size, for its capacitance at the corner."""
    text = "* MIM units\n"
    for index, (w, l) in enumerate(sorted({(w, l) for (_, _, w, l) in units})):
        text += f"Vmim{index} mim{index} 0 dc 0 ac 1\nXmim{index} mim{index} 0 {MIM} W={w} L={l}\n"
    return text


def device_path(tag, device):
    model_name = device["model"].split("__")[-1]
    return f"@m.x{tag}.{device['name']}.msky130_fd_pr__{model_name}"


def probes(items, tag, prefix):
    """echo lines for gm, gmbs and id of each device, named prefix_index_param."""
    lines = []
    for index, device in enumerate(items):
        path = device_path(tag, device)
        for param in ("gm", "gmbs", "id"):
            lines.append(f'let probe = {path}[{param}]')
            lines.append(f'echo "{prefix}_{index}_{param} = $&probe" >> figures.txt')
    return lines


def block_control(units, found, positions):
    lines = ["set filetype=ascii", "op"]

    # bias currents of the DAC outputs and residual currents of the held pairs
    for position in positions:
        tag = f"{position}in"
        for net in ("bf", "bg", "bw", "op", "on", "tp", "tn"):
            lines.append(f'echo "dc_{position}_{net} = $&i(v{net}_{tag})" >> figures.txt')
        lines += probes(found["ota1_in"], tag, f"s{position}_ota1")
        lines += probes(found["x4_in"], tag, f"s{position}_ota4")
        for group in ("x2_in", "x2_tail", "x2_diode", "x2_copy", "x2_load"):
            lines += probes(found[group], tag, f"s{position}_{group}")
    for name in ("xm1", "xmp1"):
        model_name = "nfet_01v8" if name == "xm1" else "pfet_01v8"
        lines += [f"let probe = @m.xcmp.{name}.msky130_fd_pr__{model_name}[gm]",
                  f'echo "cmp_{name}_gm = $&probe" >> figures.txt']

    # admittances at the probe frequency
    lines.append(f"ac lin 1 {PROBE_HZ} {PROBE_HZ}")
    for position in positions:
        for excite in EXCITE:
            tag = f"{position}{excite}"
            for pair, (plus, minus) in (("in", ("ip", "in")), ("out", ("op", "on")),
                                        ("int", ("tp", "tn"))):
                lines.append(f"let y = i(v{plus}_{tag}) - i(v{minus}_{tag})")
                for part in ("real", "imag"):
                    lines += [f"let part = {part}(y)",
                              f'echo "y_{tag}_{pair}_{part[:2]} = $&part" >> figures.txt']
    for index in range(len({(w, l) for (_, _, w, l) in units})):
        lines += [f"let part = imag(i(vmim{index}))",
                  f'echo "mim_{index}_im = $&part" >> figures.txt']

    # noise currents of the held pairs, (i_p - i_n) in A/sqrt(Hz)
    plot = 1
    for position in positions:
        tag = f"{position}in"
        for pair, (plus, minus) in (("out", ("op", "on")), ("int", ("tp", "tn"))):
            lines.append(f"noise v(h{plus}_{tag},h{minus}_{tag}) vip_{tag} "
                         f"dec {NOISE_DEC} 1 1k")
            lines.append(f"setplot noise{plot}")
            lines.append(f"wrdata noise_{position}_{pair}.txt onoise_spectrum")
            plot += 2
    return "\n".join(lines) + "\n"


def sense_sources(positions):
    text = "* current senses for the noise of the held pairs\n"
    for position in positions:
        tag = f"{position}in"
        for net in ("op", "on", "tp", "tn"):
            text += f"Hs{net}_{tag} h{net}_{tag} 0 v{net}_{tag} 1\n"
    return text


def block_deck(env, op, opened, units, found, temp, vdd):
    positions = (1, 2, 3)
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    blocks = "".join(section_block(op, position, excite)
                     for position in positions for excite in EXCITE)
    return (f"rathmo model blocks\n{channel.header(env, temp, vdd)}{cells}\n{opened}\n"
            f"Vdd vdd 0 {vdd}\n\n{blocks}\n{sense_sources(positions)}\n"
            f"{comparator_block(op)}\n{mim_block(units)}\n.option gmin=1e-15\n"
            f".control\nset num_threads=1\n{block_control(units, found, positions)}.endc\n.end\n")


# ------------------------------------------------------------------------------
# Figures of the block runs
# ------------------------------------------------------------------------------

def admittance(found, tag, pair):
    return complex(channel.need(found, f"y_{tag}_{pair}_re", "blocks"),
                   channel.need(found, f"y_{tag}_{pair}_im", "blocks"))


def device_values(found, prefix, count):
    return [{param: channel.need(found, f"{prefix}_{index}_{param}", "blocks")
             for param in ("gm", "gmbs", "id")} for index in range(count)]


def spectrum(folder, position, pair):
    data = np.loadtxt(Path(folder) / f"noise_{position}_{pair}.txt")
    if data.ndim != 2 or len(data) < 3 or not np.all(np.isfinite(data[:, 1])):
        raise SystemExit(f"model: the noise spectrum of S{position} {pair} is unreadable")
    return data[:, 0], data[:, 1] ** 2


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_channel(env, f_code, g_code):
    temp, vdd = channel.corner(env)
    control = f"""set filetype=ascii
op
write channel_op.raw
ac dec 50 1 10k
let gain = mag({channel.OUTPUT})
wrdata model_ac.txt gain
"""
    _, folder = channel.simulate(env, "model_channel", channel.deck(
        env, temp, vdd, f_code, g_code, "Vsig sig 0 dc 0 ac 1", control, channel.VDIFF))
    op = spice.read_raw(folder / "channel_op.raw")
    data = np.loadtxt(folder / "model_ac.txt")
    return op, measure.band(data[:, 0], data[:, 1])


def main():
    env = channel.environment()
    temp, vdd = channel.corner(env)
    phi_t = model.thermal_voltage(temp)

    # channel at the trimmed code
    f_code, g_code = channel.trimmed(env, vdiff=channel.VDIFF)
    op, transistors = run_channel(env, f_code, g_code)

    # block runs at the channel's operating point
    opened, body = opened_section(Path(env["SIGNOFF_NETLIST"]).read_text())
    items = devices(body)
    found_groups = groups(items)
    units, extracted = capacitors(body)
    text = block_deck(env, op, opened, units, found_groups, temp, vdd)
    folder = Path(env["SIGNOFF_DIR"]) / "model_blocks"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").unlink(missing_ok=True)
    try:
        spice.run(text, folder, "blocks")
        found = spice.figures((folder / "figures.txt").read_text())
    except spice.SimulationError as error:
        raise SystemExit(f"model: {error}")

    # capacitances from the netlist, unit values from the corner's models
    sizes = sorted({(w, l) for (_, _, w, l) in units})
    omega = 2 * np.pi * PROBE_HZ
    unit_value = {size: -channel.need(found, f"mim_{index}_im", "blocks") / omega
                  for index, size in enumerate(sizes)}
    c1, c1_across, coupling_int = pair_capacitance(units, extracted, unit_value, ("intp", "intn"))
    c2, c2_across, coupling_out = pair_capacitance(units, extracted, unit_value, ("outp", "outn"))

    # sections from the admittances
    k_in = ratio_k(found_groups["ota1_in"], found_groups["ota1_deg"])
    k_fb = ratio_k(found_groups["x4_in"], found_groups["x4_deg"])
    sections, spectra, grid = [], [], None
    figures = {}
    for position in (1, 2, 3):
        through = {name: admittance(found, f"{position}{excite}", pair) for name, excite, pair in
                   (("gm1", "in", "out"), ("gm2", "out", "int"), ("gm3", "int", "out"))}
        if through["gm2"].real * through["gm3"].real >= 0:
            raise SystemExit(f"model: S{position} has no negative feedback through OTA2 and OTA3")
        gm1, gm2, gm3 = (abs(through[name].real) for name in ("gm1", "gm2", "gm3"))
        taus = {name: -(value.imag / value.real) / omega for name, value in through.items()}
        for name, tau in taus.items():
            if tau < 0:
                raise SystemExit(f"model: {name} of S{position} leads in phase ({tau:.3g} s)")
        out_self = admittance(found, f"{position}out", "out")
        int_self = admittance(found, f"{position}int", "int")
        damping = -out_self.real
        g_int = -int_self.real

        # Device capacitances are what the pair shows beyond the netlist's
        # capacitors. The output pair's share also holds gm4's excess phase.
        c1_device = -int_self.imag / omega - c1
        c2_device = -out_self.imag / omega - c2

        # The next stage's input loads the output pair
        if position < 3:
            load = admittance(found, f"{position + 1}in", "in")
            c_load = -load.imag / omega
        else:
            c_load = 0.0
        # OTA4 is taken equal to OTA2, whose inputs sit on the same pair, and
        # the rest of the output pair's conductance is g_out.
        gm4 = gm2
        g_out = damping - gm4
        if g_out < 0 or g_int < 0:
            raise SystemExit(f"model: S{position} has a negative output conductance "
                             f"({g_out:.3g} S on the output pair, {g_int:.3g} S inside)")
        item = model.Section(gm1=gm1, gm2=gm2, gm3=gm3, gm4=gm4, c1=c1 + c1_device,
                             c2=c2 + c2_device + c_load, g_out=g_out, g_int=g_int,
                             tau1=taus["gm1"], tau2=taus["gm2"], tau3=taus["gm3"])
        sections.append(item)

        # device values of the equations
        ota1 = device_values(found, f"s{position}_ota1", len(found_groups["ota1_in"]))
        ota4 = device_values(found, f"s{position}_ota4", len(found_groups["x4_in"]))
        id_in = sum(abs(d["id"]) for d in ota1) / 2
        n_in = np.mean([1 + d["gmbs"] / d["gm"] for d in ota1])
        id_fb = sum(abs(d["id"]) for d in ota4) / 2
        kappa = np.mean([d["gmbs"] / (d["gm"] + d["gmbs"]) for d in ota4])
        gm1_eq = model.pair_gm(id_in, k_in, n_in, temp)
        gm_fb_eq = model.well_pair_gm(id_fb, k_fb, kappa, temp)

        label = f"s{position}"
        figures.update({
            f"{label}_gm1_ns": item.gm1 * 1e9, f"{label}_gm2_ns": gm2 * 1e9,
            f"{label}_gm3_ns": gm3 * 1e9, f"{label}_g_out_ns": item.g_out * 1e9,
            f"{label}_g_int_ns": item.g_int * 1e9,
            f"{label}_c1_device_pf": c1_device * 1e12, f"{label}_c2_device_pf": c2_device * 1e12,
            f"{label}_c_load_ff": c_load * 1e15,
            f"{label}_tau2_us": taus["gm2"] * 1e6, f"{label}_tau3_us": taus["gm3"] * 1e6,
            f"{label}_k": item.k, f"{label}_f0_hz": item.w0 / (2 * np.pi), f"{label}_q": item.q,
            f"{label}_k_peak": float(np.max(np.abs(item.response(model.SWEEP_HZ)))),
            f"{label}_n_in": n_in, f"{label}_kappa_w": kappa,
            f"{label}_kappa_w_eff": gm2 * phi_t / (model.reduction(k_fb) * id_fb),
            f"{label}_gm1_eq_ratio": gm1_eq / item.gm1,
            f"{label}_gm_fb_eq_ratio": gm_fb_eq / gm2,
            f"{label}_k_eq": gm1_eq / gm_fb_eq,
        })

        # DAC outputs into the section
        for net, name in (("bf", "if"), ("bg", "ig"), ("bw", "iw")):
            figures[f"{label}_{name}_na"] = -channel.need(found, f"dc_{position}_{net}",
                                                          "blocks") * 1e9

        # noise currents of the held pairs
        f_out, out = spectrum(folder, position, "out")
        f_int, internal = spectrum(folder, position, "int")
        if grid is None:
            grid = f_out
        if len(f_out) != len(grid) or not np.allclose(f_out, grid) or not np.allclose(f_int, grid):
            raise SystemExit("model: the noise spectra have different frequencies")
        spectra.append((out, internal))

        if position == 1:
            figures["ota1_thermal_eq_nv"] = math.sqrt(model.noise_density(id_in, k_in, n_in,
                                                                          temp)) * 1e9
            figures["s1_out_noise_1k_nv"] = math.sqrt(out[-1]) / item.gm1 * 1e9
            figures["vlin_ota_in_mv"] = model.linear_range(k_in, n_in * phi_t) * 1e3
            figures["vlin_ota_fb_mv"] = model.linear_range(k_fb, phi_t / kappa) * 1e3

    # trim laws against the DAC currents of S1
    iref = 10e-9 * (temp + model.KELVIN) / 300.15
    figures["if_iref"] = figures["s1_if_na"] * 1e-9 / iref
    figures["if_iref_law"] = float(trim.f0_current(f_code))
    figures["ig_if"] = figures["s1_ig_na"] / figures["s1_if_na"]
    figures["ig_if_law"] = float(trim.gain_current(g_code))

    # output offset of S3 from OTA2's device groups, comparator from its pairs
    third = {group: device_values(found, f"s3_{group}", len(found_groups[group]))
             for group in ("x2_in", "x2_tail", "x2_diode", "x2_copy", "x2_load")}
    k_int = ratio_k(found_groups["x2_in"], found_groups["x2_deg"])
    side_current = sum(abs(d["id"]) for d in third["x2_in"]) / 2
    shares = {"x2_in": model.reduction(k_int), "x2_tail": 1 - model.reduction(k_int),
              "x2_diode": 1.0, "x2_copy": 1.0, "x2_load": 1.0}
    terms = []
    for group, share in shares.items():
        unit = third[group][0]
        weight = share * abs(unit["gm"] / unit["id"]) * side_current
        avt = AVT_P if found_groups[group][0]["type"] == "p" else AVT_N
        terms.append((weight, avt, area(found_groups[group], "p")))
    offset_out = model.offset_sigma(terms, sections[2].gm2)
    gm_pair = channel.need(found, "cmp_xm1_gm", "blocks")
    gm_load = channel.need(found, "cmp_xmp1_gm", "blocks")
    offset_cmp = model.offset_sigma([(gm_pair, AVT_N, 32e-12), (gm_pair, AVT_N, 32e-12),
                                     (gm_load, AVT_P, 180e-12)], gm_pair)
    step = float(trim.gain_scale(g_code + 1) / trim.gain_scale(g_code)) - 1
    sigma = model.threshold_sigma(offset_out, offset_cmp, step, response.THRESHOLD_V)

    # model against the transistors, and the model without its refinements
    predicted = model.band(sections)
    no_poles = [dataclasses.replace(item, tau1=0.0, tau2=0.0, tau3=0.0) for item in sections]
    thesis = [dataclasses.replace(item, g_out=0.0, g_int=0.0) for item in no_poles]
    figures["model_gain_no_poles"] = model.band(no_poles)["gain_mid"]
    figures["model_gain_thesis"] = model.band(thesis)["gain_mid"]
    fine = np.logspace(0, 3, 601)
    dense = [tuple(np.exp(np.interp(np.log(fine), np.log(grid), np.log(density)))
                   for density in pair) for pair in spectra]
    noise = model.input_noise_rms(sections, dense, fine)

    figures.update({
        "k_in": k_in, "k_fb": k_fb, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
        "c1_across_pf": c1_across * 1e12, "c2_across_pf": c2_across * 1e12,
        "coupling_ff": (coupling_int + coupling_out) / 2 * 1e15,
        "offset_out3_mv": offset_out * 1e3, "offset_cmp_mv": offset_cmp * 1e3,
        "gain_step_pct": step * 100,
    })
    # The detection run reads the model of this corner from its run folder
    record = dict(corner=env.get("SIGNOFF_CORNER", ""), temp=temp, vdd=vdd, f_code=f_code,
                  g_code=g_code, sections=[dataclasses.asdict(item) for item in sections],
                  noise_hz=list(map(float, grid)),
                  noise=[[list(map(float, density)) for density in pair] for pair in spectra])
    (Path(env["SIGNOFF_DIR"]) / "model.json").write_text(json.dumps(record, indent=1))

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"model_gain_mid = {predicted['gain_mid']:.5g}")
    print(f"model_f_low_hz = {predicted['f_low_hz']:.4g}")
    print(f"model_f_high_hz = {predicted['f_high_hz']:.4g}")
    print(f"model_f_peak_hz = {predicted['f_peak_hz']:.4g}")
    print(f"model_noise_uv = {noise * 1e6:.4g}")
    print(f"model_threshold_sigma_pct = {sigma * 100:.4g}")
    print(f"gain_mid = {transistors['gain_mid']:.5g}")
    print(f"f_low_hz = {transistors['f_low_hz']:.4g}")
    print(f"f_high_hz = {transistors['f_high_hz']:.4g}")
    print(f"f_peak_hz = {transistors['f_peak_hz']:.4g}")
    print(f"gain_diff_db = {20 * math.log10(predicted['gain_mid'] / transistors['gain_mid']):.4g}")


if __name__ == "__main__":
    main()
