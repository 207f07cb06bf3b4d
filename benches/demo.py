# ------------------------------------------------------------------------------
# demo.py : test waveform through the channel at tt
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "demo"


def main():
    command = ["signoff", "sim", "signoff/rathmo.toml", "detect", "--corner", "tt",
               "--out", str(OUT / "signoff")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    folders = list((OUT / "signoff").glob("spec/detect/tt*"))
    if result.returncode != 0 or len(folders) != 1:
        sys.exit("demo: the detect bench did not run")
    folder = folders[0]
    log = (folder / "command.log").read_text()
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    if "detected_0p5" not in found or "detected_1p5" not in found:
        sys.exit("demo: the detect bench printed no detection figures")

    print(f"1.5 x nominal sensitivity: {'detected' if float(found['detected_1p5']) == 1 else 'MISSED'}")
    print(f"0.5 x nominal sensitivity: {'rejected' if float(found['detected_0p5']) == 0 else 'FALSE DETECTION'}")
    plot(np.loadtxt(folder / "detect.txt"), OUT / "detect.png")


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = data[:, 0] * 1e3
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6))
    axes[0].plot(time, data[:, 3] * 1e6)
    axes[0].set_ylabel("input (uV)")
    axes[1].plot(time, data[:, 5] * 1e3)
    axes[1].axhline(200, color="grey", linestyle="--")
    axes[1].set_ylabel("output (mV)")
    axes[2].plot(time, data[:, 1])
    axes[2].set_ylabel("sense (V)")
    axes[2].set_xlabel("time (ms)")
    axes[0].set_title("Test waveform at 0.5x and 1.5x, both polarities, tt (schematic)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    print(f"plot: {path.relative_to(ROOT)}")


if __name__ == "__main__":
    os.chdir(ROOT)
    main()
