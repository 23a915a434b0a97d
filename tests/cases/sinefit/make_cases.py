#!/usr/bin/env python3
# Sine fit test tables
import math
import pathlib

here = pathlib.Path(__file__).resolve().parent
vdd = 0.7
period = 250.0
ramp = 20.0
cycles = 22
frequency = 500e6


# Sine of pk-pk pp at the jitter frequency, degrees of phase, at a time in ps
def sine(pp, degrees, time):
    return pp / 2 * math.sin(2 * math.pi * frequency * time * 1e-12 + math.radians(degrees))


# Crossings of one clock whose rising and falling edges carry their own sine
# Rising edges start at 100 ps, falling edges sit at 51 % of a 250.3 ps period, as a duty and period error.
def clock(rising_pp, rising_deg, falling_pp, falling_deg):
    edges = []
    for n in range(cycles):
        rise = 100 + n * 250.3
        fall = rise + 0.51 * 250.3
        edges.append(rise + sine(rising_pp, rising_deg, rise))
        edges.append(fall + sine(falling_pp, falling_deg, fall))
    return edges


# Corner points of a trapezoid through those crossings
def corners(edges):
    points = [(0.0, 0.0)]
    for k, cross in enumerate(edges):
        low, high = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        points += [(cross - ramp / 2, low), (cross + ramp / 2, high)]
    return points


def value(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


# Write every column on the union of their corners, so each crossing interpolates exactly
def write(name, columns):
    shapes = {signal: corners(edges) for signal, edges in columns.items()}
    times = sorted({t for points in shapes.values() for t, _ in points} | {cycles * period + 400.0})
    lines = [" time " + " ".join(columns)]
    for time in times:
        lines.append(f" {time * 1e-12:.10e} " + " ".join(f"{value(shapes[s], time):.6e}" for s in columns))
    (here / name).write_text("\n".join(lines) + "\n")
    return lines


lines = write("sine.dat", {
    "v(full)": clock(4, 0, 4, 0),
    "v(half)": clock(2, 0, 2, 0),
    "v(opposite)": clock(3, 30, 3, -150),
    "v(rise_worse)": clock(4, 60, 3, 60),
    "v(fall_worse)": clock(3, 60, 4, 60),
})

# Spoil one number, and keep the first rows alone
garbled = lines[:40]
garbled[20] = garbled[20].replace("e-", "x-", 1)
(here / "garbled.dat").write_text("\n".join(garbled) + "\n")
(here / "short.dat").write_text("\n".join(lines[:25]) + "\n")
