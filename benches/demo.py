# ------------------------------------------------------------------------------
# demo.py : test waveform through the channel at tt
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "demo"
sys.path.insert(0, str(ROOT / "benches"))

import plots  # noqa: E402


def main():
    command = ["signoff", "sim", "signoff/rathmo.toml", "detect", "--corner", "tt",
               "--out", str(OUT / "signoff")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    log = OUT / "signoff" / "spec" / "detect" / "tt" / "command.log"
    if result.returncode != 0 or not log.exists():
        sys.exit("demo: the detect bench did not run")
    found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    if "detected_0p5" not in found or "detected_1p5" not in found:
        sys.exit("demo: the detect bench printed no detection figures")

    print(f"1.5 x nominal sensitivity: {'detected' if float(found['detected_1p5']) == 1 else 'MISSED'}")
    print(f"0.5 x nominal sensitivity: {'rejected' if float(found['detected_0p5']) == 0 else 'FALSE DETECTION'}")
    plots.detect(OUT / "signoff", OUT / "detect.png")
    print(f"plot: {(OUT / 'detect.png').relative_to(ROOT)}")


if __name__ == "__main__":
    main()
