# Datasheet plots
#
# tuning.png: D against code at tt, ss and ff, from the window bench's line table (RUNS/window/CORNER/line_codes.dat)
# lock.png: hop phases through the two source steps at tt, from the chain bench's settling run
#   (RUNS/chain/tt/chain_settle.dat)
# jitter_transfer.png: |H(f)| from the g' of the 500 MHz sine-fit gain at each corner, with the sine-fit gains at
#   250 MHz, 500 MHz and 1 GHz as points, from jitter bench runs by hand (JITTER/CORNER_MHZ/in_sine.txt and
#   out_sine.txt, written by JITTER_MHZ=MHZ RUN_DIR=JITTER/CORNER_MHZ benches/jitter.sh)
# wander.png: hop 4's far-end phase in lock at 4 GHz and the corner's temperature, from the model on the model
#   bench's tables (WANDER/CORNER/tables), which this script runs with --wander-trace into WANDER/CORNER
#
# RUNS is a sign-off run's build/signoff/crasurf/spec, where every bench works in BENCH/CORNER, or build/run for
# runs by hand, which keep the same layout. Crossing times come from crasurf-meas edges.
import argparse
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CELL_UNITS = 24
CORNERS = (("tt", "black"), ("ss", "tab:blue"), ("ff", "tab:red"))
CLOCK_MHZ = 4000
JITTER_MHZ = (250, 500, 1000)
ROW_BOUND = 3.2 / 4

parser = argparse.ArgumentParser(description="Draw the datasheet plots into doc/plots.")
parser.add_argument("plots", nargs="*", default=["tuning", "lock"],
                    help="tuning, lock, jitter_transfer or wander (default tuning and lock)")
parser.add_argument("--runs", default="build/signoff/crasurf/spec", help="bench folders of tuning and lock")
parser.add_argument("--jitter", default="build/run/jitter_f", help="jitter bench folders CORNER_MHZ")
parser.add_argument("--wander", default="build/run/model", help="model bench folders CORNER")
parser.add_argument("--meas", default="build/bin/crasurf-meas")
parser.add_argument("--model", default="build/bin/crasurf-model")
parser.add_argument("--out", default=str(Path(__file__).parent), help="folder of the PNG files")
arguments = parser.parse_args()
unknown = set(arguments.plots) - {"tuning", "lock", "jitter_transfer", "wander"}
if unknown:
    sys.exit(f"plot: no plot named {', '.join(sorted(unknown))}")
runs = Path(arguments.runs)
out = Path(arguments.out)


def need(path):
    if not Path(path).exists():
        sys.exit(f"plot: {path} is missing")
    return Path(path)


def read_codes(path):
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return [(int(row[0]), int(row[1]), float(row[3])) for row in rows]


def edges(table, signal, vdd):
    text = subprocess.run([arguments.meas, "edges", "--table", str(table), "--vdd", str(vdd), "--signal", signal],
                          check=True, capture_output=True, text=True).stdout
    found = {"rising": [], "falling": []}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            direction, time = line.split()
            found[direction].append(float(time))
    return found


def figures(path):
    return figures_of_text(path.read_text())


def surfing_gain(slope, mhz):
    return abs(slope / (1 - (1 - slope) * cmath.exp(-1j * math.pi * mhz / CLOCK_MHZ)))


def surfing_slope(gain, mhz):
    text = subprocess.run([arguments.meas, "transfer", "--out-pp", str(gain), "--in-pp", "1", "--jitter-mhz",
                           str(mhz), "--clock-mhz", str(CLOCK_MHZ)], check=True, capture_output=True, text=True).stdout
    return figures_of_text(text)["gslope"]


# Read `name = number` lines, with or without a leading #
def figures_of_text(text):
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan"
    return {m.group(1): float(m.group(2)) for m in re.finditer(rf"^(?:#\s*)?(\w+) = ({number})$", text, re.M)}


# Plot D against code at each corner
def tuning():
    print("plot: tuning curves from", runs / "window")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, colour in CORNERS:
        codes = read_codes(need(runs / "window" / corner / "line_codes.dat"))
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
def lock():
    print("plot: lock transient at tt from", runs / "chain" / "tt")
    table = need(runs / "chain" / "tt" / "chain_settle.dat")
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


# Plot |H(f)| from the measured g' against the sine-fit gains
def jitter_transfer():
    folder = Path(arguments.jitter)
    print("plot: jitter transfer from", folder)
    gains = {}
    for corner, _ in CORNERS:
        for mhz in JITTER_MHZ:
            run = folder / f"{corner}_{mhz}"
            stage_in = figures(need(run / "in_sine.txt"))
            far_end = figures(need(run / "out_sine.txt"))
            gains[corner, mhz] = max(far_end[f"sine_out_{p}_pp_ps"] / stage_in[f"sine_in_{p}_pp_ps"]
                                     for p in ("rising", "falling"))

    frequencies = [10 ** (k / 50) for k in range(0, 167)]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    print("plot: corner MHz gain g' |H| from the 500 MHz g'")
    for corner, colour in CORNERS:
        slope = surfing_slope(gains[corner, 500], 500)
        axes.plot(frequencies, [surfing_gain(slope, f) for f in frequencies], color=colour,
                  label=f"{corner}, |H(f)| at g' = {slope:.3f}")
        axes.plot(JITTER_MHZ, [gains[corner, mhz] for mhz in JITTER_MHZ], "o", color=colour, markersize=5)
        for mhz in JITTER_MHZ:
            print(f"plot: {corner} {mhz} {gains[corner, mhz]:.3f} {surfing_slope(gains[corner, mhz], mhz):.3f} "
                  f"{surfing_gain(slope, mhz):.3f}")
    axes.plot([500], [ROW_BOUND], marker="v", color="tab:green", markersize=9, linestyle="none",
              label="jitter_transfer bound, 3.2 / 4 at 500 MHz")
    axes.set_xscale("log")
    axes.set_xlim(1, 2000)
    axes.set_ylim(0.3, 1.05)
    axes.set_xlabel("jitter frequency (MHz), 4 GHz clock")
    axes.set_ylabel("far-end over stage-input jitter")
    axes.set_title("Jitter transfer of one stage (schematic, jitter bench run by hand;\n"
                   "points: sine-fit gain, worse polarity)")
    axes.title.set_fontsize(9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "jitter_transfer.png")


def read_trace(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 9:
            sys.exit(f"plot: {path} holds a row of {len(words)} words: {line}")
        rows.append([float(word) for word in words[:5]] + words[5:])
    if not rows:
        sys.exit(f"plot: {path} holds no rows")
    return rows


# Plot hop 4's far-end phase in lock from the model at each corner
def wander():
    folder = Path(arguments.wander)
    print("plot: hop 4 wander from the model on", folder)
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    for corner, colour in CORNERS:
        tables = need(folder / corner / "tables")
        trace = folder / corner / "wander_trace.txt"
        text = subprocess.run([arguments.model, "bench", "--tables", str(tables), "--only", "wander",
                               "--wander-trace", str(trace)], check=True, capture_output=True, text=True).stdout
        printed = figures_of_text(text)["hop4_wander_ps"]
        rows = read_trace(trace)
        spans = [max(row[2] for row in rows) - min(row[1] for row in rows),
                 max(row[4] for row in rows) - min(row[3] for row in rows)]
        if abs(max(spans) - printed) > 0.002:
            sys.exit(f"plot: the {corner} trace spans {max(spans):.3f} ps against hop4_wander_ps {printed:.3f}")
        centre = (max(row[2] for row in rows) + min(row[1] for row in rows)) / 2
        print(f"plot: {corner} hop4_wander_ps {printed:.3f}, rising {spans[0]:.3f}, falling {spans[1]:.3f} ps")
        # Draw the whole span as the envelope of each microsecond, since the dither is too fast to show
        start = rows[0][0]
        envelope = {}
        for row in rows:
            key = int((row[0] - start) // 1)
            low, high = envelope.get(key, (math.inf, -math.inf))
            envelope[key] = (min(low, row[1]), max(high, row[2]))
        keys = sorted(envelope)
        whole.fill_between([start + key + 0.5 for key in keys], [envelope[key][0] - centre for key in keys],
                           [envelope[key][1] - centre for key in keys], color=colour, alpha=0.35, linewidth=0,
                           label=f"{corner}, {printed:.1f} ps pk-pk")
        time = [row[0] for row in rows]
        shown = [row for row in rows if row[0] <= time[0] + 5]
        zoom.plot([row[0] for row in shown], [(row[1] + row[2]) / 2 - centre for row in shown], color=colour,
                  linewidth=0.8, label=corner)
    whole.set_ylabel("phase (ps)")
    whole.set_title("Hop 4 far end in lock, 4 GHz, fixed temperature (model run by hand on the model\n"
                    "bench's schematic tables; tt 25 C, ss 125 C, ff -40 C), rising phase, span of each us")
    whole.title.set_fontsize(9)
    whole.legend(fontsize=7, loc="upper right", ncol=3)
    whole.set_ylim(-18, 22)
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("phase (ps)")
    zoom.set_title("first 5 us, middle of each 10 ns bin")
    zoom.title.set_fontsize(9)
    for axes in (whole, zoom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "wander.png")


for name in arguments.plots:
    globals()[name]()
    print("plot: wrote", out / f"{name}.png")
