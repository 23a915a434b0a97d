# Phase noise plot of the random-jitter estimate
#
# Draws the phase noise at hop 4 by source group and in total, as the noise bench estimates it (schematic, .noise at
# the locked cycle's bias points and charge-kick sensitivities), from the psd.txt of one run folder of the noise
# bench, by default build/run/noise/tt. The second argument names the run in the title. Writes doc/plots/noise.png.
import sys
from math import log10, pi
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/run/noise/tt")
label = sys.argv[2] if len(sys.argv) > 2 else "noise bench, tt, run by hand"
clock_hz = 4e9
out = Path(__file__).parent / "noise.png"

# Read the density of every group
lines = [line.split() for line in (run / "psd.txt").read_text().splitlines() if line.strip()]
names = lines[0][1:]
rows = [[float(word) for word in line] for line in lines[1:]]
if not rows or any(len(row) != len(names) + 1 for row in rows):
    sys.exit(f"noise.py: {run / 'psd.txt'} is empty or garbled")
frequency = [row[0] for row in rows]

# Turn timing density into phase noise, L(f) = (2 pi f_clk)^2 S_t(f) / 2
print(f"noise.py: plotting {run / 'psd.txt'}")
figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for column, name in enumerate(names, start=1):
    density = [row[column] for row in rows]
    if max(density) <= 0:
        continue
    level = [10 * log10((2 * pi * clock_hz) ** 2 * value / 2) if value > 0 else float("nan") for value in density]
    axes.semilogx(frequency, level, label=name, color="black" if name == "total" else None,
                  linewidth=2 if name == "total" else 1)
axes.set_xlabel("offset frequency (Hz)")
axes.set_ylabel("L(f) at hop 4 (dBc/Hz)")
axes.set_title(f"Random jitter estimate by source at 4 GHz\n{label}", fontsize=8)
axes.grid(True, which="both", linewidth=0.3)
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig(out)
print(f"noise.py: wrote {out}")
