# ------------------------------------------------------------------------------
# detection.py : detection probability of the model under input noise
# ------------------------------------------------------------------------------

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rathmo import model, response, waveform  # noqa: E402

CORNERS    = ("tt", "slow_cold", "fast_hot")
OUT        = ROOT / "build" / "detection"
SCALES     = np.round(np.arange(0.5, 1.501, 0.05), 2)
TRIALS     = 400
SAMPLE_HZ  = 8192
RECORD     = 8192
START_S    = 0.1
WINDOW_S   = 0.12
QUIET_S    = 600
SEED       = 20240
# Release of the comparator cell, 2 n phi_t / 5 below the trip
HYSTERESIS = 0.015


# ------------------------------------------------------------------------------
# Model of one corner
# ------------------------------------------------------------------------------

def run_model(corner):
    """The model bench at one corner, through sign-off; its model record."""
    out = OUT / corner
    command = ["signoff", "sim", "signoff/rathmo.toml", "model", "--corner", corner,
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(f"detection: the model bench failed at {corner}")
    return record_path(corner)


def revision():
    """The commit the run was made on, as git names it."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        sys.exit("detection: git cannot name the commit of this run")
    return result.stdout.strip()


def record_path(corner):
    path = OUT / corner / "spec" / "model" / corner / "model.json"
    if not path.exists():
        sys.exit(f"detection: no model record at {path.relative_to(ROOT)}")
    return path


def load(path):
    record = json.loads(Path(path).read_text())
    sections = [model.Section(**values) for values in record["sections"]]
    frequency = np.asarray(record["noise_hz"], dtype=float)
    spectra = [tuple(np.asarray(density, dtype=float) for density in pair)
               for pair in record["noise"]]
    return record, sections, frequency, spectra


def input_density(sections, frequency, spectra, grid):
    """Input-referred noise density of the cascade on grid, in V^2/Hz.

    The .noise runs cover 1 Hz to 1 kHz, and the density is held at its end
    values outside that band, where the cascade passes little.
    """
    density = model.output_noise(sections, spectra, frequency)
    referred = density / np.abs(model.cascade(sections, frequency)) ** 2
    inside = np.clip(grid, frequency[0], frequency[-1])
    return np.exp(np.interp(np.log(inside), np.log(frequency), np.log(referred)))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

class Channel:
    """The model cascade on a periodic record, with seeded input noise."""

    def __init__(self, sections, frequency, spectra):
        self.grid = np.fft.rfftfreq(RECORD, 1 / SAMPLE_HZ)
        self.response = np.zeros(len(self.grid), dtype=complex)
        self.response[1:] = model.cascade(sections, self.grid[1:])
        self.density = np.zeros(len(self.grid))
        self.density[1:] = input_density(sections, frequency, spectra, self.grid[1:])
        self.time = np.arange(RECORD) / SAMPLE_HZ

    def noise(self, rng):
        """Input noise spectrum of one record with the one-sided density."""
        scale = np.sqrt(self.density * SAMPLE_HZ * RECORD / 4)
        return scale * (rng.standard_normal(len(self.grid))
                        + 1j * rng.standard_normal(len(self.grid)))

    def output(self, drive, rng=None):
        spectrum = np.fft.rfft(drive)
        if rng is not None:
            spectrum = spectrum + self.noise(rng)
        return np.fft.irfft(spectrum * self.response, RECORD)

    def noise_rms(self):
        """Output noise in V rms of the records, from the density."""
        power = self.density * np.abs(self.response) ** 2
        return math.sqrt(np.trapezoid(power, self.grid))


def pulse(amplitude, polarity, time):
    corners = np.array(waveform.triangle(amplitude, polarity))
    return np.interp(time - START_S, corners[:, 0], corners[:, 1], left=0.0, right=0.0)


def detected(comparator, output, time):
    """Whether sense rises inside the window after the pulse starts."""
    levels = comparator.sense(output)
    rises = np.flatnonzero(levels[1:] & ~levels[:-1]) + 1
    window = (time[rises] >= START_S) & (time[rises] <= START_S + WINDOW_S)
    return bool(np.any(window))


def probability(channel, comparator, amplitude, polarity, rng):
    drive = pulse(amplitude, polarity, channel.time)
    hits = sum(detected(comparator, channel.output(drive, rng), channel.time)
               for _ in range(TRIALS))
    return hits / TRIALS


def false_rate(channel, comparator, rng):
    """Rising edges of sense per second with no signal, and Rice's estimate."""
    records = math.ceil(QUIET_S * SAMPLE_HZ / RECORD)
    edges = 0
    for _ in range(records):
        levels = comparator.sense(channel.output(np.zeros(RECORD), rng))
        edges += int(np.count_nonzero(levels[1:] & ~levels[:-1])) + int(levels[0])
    power = channel.density * np.abs(channel.response) ** 2
    sigma2 = np.trapezoid(power, channel.grid)
    crossings = math.sqrt(np.trapezoid(channel.grid ** 2 * power, channel.grid) / sigma2)
    rice = crossings * math.exp(-comparator.threshold ** 2 / (2 * sigma2))
    return edges / (records * RECORD / SAMPLE_HZ), rice, records * RECORD / SAMPLE_HZ


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def table(results, sensitivity, path):
    negative = response.THRESHOLD_V / waveform.peak_output(1.0, -1)
    rule = " ".join(["=" * 11] + ["=" * 17] * len(results))

    def row(*cells):
        return " ".join(f"{cell:<{17 if index else 11}}" for index, cell in
                        enumerate(cells)).rstrip()

    lines = [rule, row("Scale", *results), row("(x nominal)", *["P(+), P(-)"] * len(results)),
             rule]
    for index, scale in enumerate(SCALES):
        lines.append(row(f"{scale:.2f}", *[f"{item['positive'][index]:.3f}, "
                                           f"{item['negative'][index]:.3f}"
                                           for item in results.values()]))
    lines.append(rule)
    quiet = [f"{corner}: {item['false_count']} rises in {item['quiet_s']:.0f} s, "
             f"Rice estimate {item['rice']:.2g} per second, output noise "
             f"{item['noise_mv']:.2f} mV rms" for corner, item in results.items()]
    text = "\n".join([
        "Detection probability of the model under input noise",
        "=" * 52, "",
        f"Generated by ``make detection`` (``benches/detection.py``) on commit {revision()},",
        "from the Python model of each corner, whose parameters come from ``signoff sim signoff/rathmo.toml",
        "model --corner X`` (extracted S1 to S3, the rest schematic). Seeded Gaussian",
        "noise with the input-referred density of the model's .noise runs is added to",
        "the test waveform, the sum passes the model cascade, and the comparator trips",
        f"at {response.THRESHOLD_V * 1e3:.0f} mV with no offset. The scale multiplies the "
        f"nominal sensitivity of {sensitivity * 1e6:.0f} uV",
        f"for both polarities, and each point holds {TRIALS} pulses. The negative waveform",
        f"reaches the threshold at {negative * 1e6:.0f} uV through the nominal response, so its "
        "curve lies to the left.", "",
        "The probabilities of detection for the positive and negative waveform are",
        "listed below.", "", *lines, "",
        "With no signal the comparator was run on a noise record of each corner.", "",
        *[f"- {line}" for line in quiet], "",
    ])
    Path(path).write_text(text)


def plot(results, sensitivity, path):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, item in results.items():
        line, = axis.plot(SCALES, item["positive"], label=f"{corner}, positive")
        axis.plot(SCALES, item["negative"], "--", color=line.get_color(),
                  label=f"{corner}, negative")
    axis.set_xlabel(f"amplitude (x {sensitivity * 1e6:.0f} uV nominal sensitivity)")
    axis.set_ylabel("probability of detection")
    axis.set_ylim(-0.02, 1.02)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Python model under input noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Detection probability of the model under noise.")
    parser.add_argument("--reuse", action="store_true",
                        help="read the model records of the last run instead of running sign-off")
    args = parser.parse_args()

    sensitivity = waveform.nominal_sensitivity()
    comparator = model.Comparator(threshold=response.THRESHOLD_V, hysteresis=HYSTERESIS)
    results = {}
    for index, corner in enumerate(CORNERS):
        path = record_path(corner) if args.reuse else run_model(corner)
        _, sections, frequency, spectra = load(path)
        channel = Channel(sections, frequency, spectra)
        rng = np.random.default_rng(SEED + index)
        item = {polarity_name: [probability(channel, comparator, scale * sensitivity, polarity,
                                            rng) for scale in SCALES]
                for polarity_name, polarity in (("positive", +1), ("negative", -1))}
        rate, rice, quiet = false_rate(channel, comparator, rng)
        item.update(false_count=round(rate * quiet), rice=rice, quiet_s=quiet,
                    noise_mv=channel.noise_rms() * 1e3)
        results[corner] = item
        print(f"{corner}: output noise {item['noise_mv']:.2f} mV rms, "
              f"{item['false_count']} false rises in {quiet:.0f} s")

    table(results, sensitivity, ROOT / "doc" / "detection.rst")
    plot(results, sensitivity, ROOT / "doc" / "detection.png")
    print("table: doc/detection.rst, plot: doc/detection.png")


if __name__ == "__main__":
    main()
