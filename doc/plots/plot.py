# Datasheet plots
#
# Writes doc/plots/tuning.png and doc/plots/lock.png from the bench folders of a sign-off run
# (build/signoff/crasurf/spec after signoff run): the window bench's line table at each corner and the chain bench's
# settling run at tt. Crossing times come from crasurf-meas edges.
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CELL_UNITS = 24
runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/crasurf/spec")
meas = Path(sys.argv[2] if len(sys.argv) > 2 else "build/bin/crasurf-meas")
out = Path(__file__).parent


def read_codes(path):
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return [(int(row[0]), int(row[1]), float(row[3])) for row in rows]


def edges(table, signal, vdd):
    text = subprocess.run([str(meas), "edges", "--table", str(table), "--vdd", str(vdd), "--signal", signal],
                          check=True, capture_output=True, text=True).stdout
    found = {"rising": [], "falling": []}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            direction, time = line.split()
            found[direction].append(float(time))
    return found


# Plot D against code at each corner
print("plot: tuning curves")
figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for corner, colour in (("tt", "black"), ("ss", "tab:blue"), ("ff", "tab:red")):
    path = runs / "window" / corner / "line_codes.dat"
    if not path.exists():
        sys.exit(f"plot: {path} is missing")
    codes = read_codes(path)
    for band in range(8):
        points = sorted((band * CELL_UNITS + fine, delay) for b, fine, delay in codes if b == band)
        axes.plot([p[0] for p in points], [p[1] for p in points], color=colour, marker=".",
                  label=corner if band == 0 else None)
axes.set_xlabel("code in load units (band x 24 + fine)")
axes.set_ylabel("D, falling edge (ps)")
axes.set_title("D against code (schematic, window bench: band ends, whole 4 GHz band)")
axes.title.set_fontsize(9)
axes.grid(True, alpha=0.3)
axes.legend()
figure.tight_layout()
figure.savefig(out / "tuning.png")

# Plot the hop phases through the two source steps at tt
print("plot: lock transient at tt")
table = runs / "chain" / "tt" / "chain_settle.dat"
if not table.exists():
    sys.exit(f"plot: {table} is missing")
vdd = 0.70
source = edges(table, "v(src)", vdd)
figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for hop, signal in enumerate(("v(xchain.hop1)", "v(xchain.hop2)", "v(xchain.hop3)", "v(hop4)"), start=1):
    far = edges(table, signal, vdd)
    for direction, style in (("rising", "-"), ("falling", "--")):
        count = min(len(source[direction]), len(far[direction]))
        if count == 0:
            continue
        phase = [(far[direction][n] - source[direction][n]) * 1e12 for n in range(count)]
        base = phase[-1]
        axes.plot(range(count), [value - base for value in phase], style, label=f"hop {hop} {direction}")
axes.set_xlabel("source cycle")
axes.set_ylabel("phase less its final value (ps)")
axes.set_title("Four-hop chain, +-0.3 T/2 source steps at cycles 10 and 60 (settling run, tt,\n"
                "behavioural delay_line and div8 fitted at tt, other blocks schematic)")
axes.title.set_fontsize(9)
axes.grid(True, alpha=0.3)
axes.legend(fontsize=6, ncol=2)
figure.tight_layout()
figure.savefig(out / "lock.png")
print("plot: wrote", out / "tuning.png", "and", out / "lock.png")
